# dco: fast for tens of nanoseconds after enable at ss

In the locked run of the loop bench at ss (tree of 4f2f172, schematic), the DCO ran fast for tens of nanoseconds
after en while the loop was closing. We fitted its frequency to the rising edges of ph0 over each span in which the
fine code stayed constant and compared it with the same code held in the phase run. It was 210 ppm fast 3.4 to 5.6
ns after en, 103 ppm at 5.6 to 9.6 ns, 38 ppm at 9.6 to 13.6 ns and 13 ppm at 17.6 to 29.6 ns, and it was on
frequency from about 42 ns (band 59, fine 48 to 50).

## Reproduced on the DCO alone

We ran the DCO cell alone (tree of 4f2f172, schematic) with each phase loaded by two phase_dummy gates and 0.5 fF,
its pins driven by kit inverters as in the dco bench, at the loop deck's settings (2.5 ps step, reltol = 1e-4,
uic). The codes followed the loop's sequencer: all zero from power-up, the band and fine preset written 3.37 ns in
while the ring is held, and en 0.7 ns later. The frequency was fitted to ph0 over 4 ns spans and compared with a
run that held the same code from power-up. That run stayed within 5 ppm of its own last span from 1 ns after en on.
The ring runs 1.1 % faster here than in the core, because the mux does not load the phases.

| ns after en | ss, band 59, fine 49 | tt, band 43, fine 41 | ff, band 13, fine 35 |
|---|---|---|---|
| 1 to 5 | 341 ppm | 120 ppm | 18 ppm |
| 5 to 9 | 130 | 46 | 7 |
| 9 to 13 | 80 | 28 | 4 |
| 13 to 17 | 58 | 20 | 3 |
| 29 to 33 | 29 | 10 | 1 |
| 49 to 53 | 14 | 6 | 1 |

At ss, writing only the band in the hold (fine 49 from power-up) gave 338 ppm in the first span, and writing only
the fine preset gave 8 ppm. The coarse bank causes it.

## Cause

While a coarse switch is closed, its two plates are joined at the pair's virtual ground, about 0.30 V at ss. An
open plate of a running ring follows its phase with its low point just below vss (-18 mV at ss). When the switch
opens in the hold, with ph0 high and ph5 low, the plate on ph0 should therefore be near 0.64 V and the plate on ph5
near 0 V, and both are about 0.3 V off. Once the ring runs, the plate on ph0 swings down to -181 mV and the plate
on ph5 does not come below +136 mV (xacoarse5_0 and xbcoarse5_0 at ss, 2 ns after en).

Only the open switch moves that charge back. When one plate falls below vss, the switch's gate (at vss) is above
its source, and it conducts from the high plate to the low one in subthreshold. That current falls exponentially as
the dip shrinks, so the low point of the ph0 plate crept from -181 mV to -124, -89 and -65 mV at 2, 12, 35 and 74
ns after en at ss. At tt and ff the switches leak less, and 54 ns after en the plates were still 100 to 130 mV off.
There the error is smaller because fewer elements are open (band 59 opens 72 fF a plate on every pair, band 43
opens 52 fF and band 13 opens 16 fF, before cfac). We did not separate which capacitance falls while a pair is
offset. The ring runs fast whichever plate is the high one.

The hold is not needed for this. With the band written 10 ns after en, with the ring running, the excess was 285
ppm in the first 4 ns and decayed as in the hold, with the offset of the other sign. A coarse switch that opens
away from its pair's crossing leaves the same kind of offset, so the 150 ps settling after a switch opens (DCO,
Fine bank) is the large part of the step only. The fine plates behave in the same way but are too small to matter.

## Fix

The settling rate is the open switch's leakage, so we moved the 30 coarse switches from nmos_rvt to nmos_slvt at
the same fins. On the same DCO-alone deck with this cell, measured against each run's own settled frequency:

| ns after en | ss, rvt | ss, slvt | tt, rvt | tt, slvt | ff, rvt | ff, slvt |
|---|---|---|---|---|---|---|
| 1 to 5 | 341 ppm | 135 ppm | 120 ppm | 85 ppm | 18 ppm | 14 ppm |
| 5 to 9 | 130 | 9 | 46 | 22 | 7 | 4 |
| 9 to 13 | 80 | 1 | 28 | 9 | 4 | 4 |
| 13 to 17 | 58 | 0 | 20 | 4 | 3 | 1 |

In 1 ns spans at ss the excess was 378, 149, 71, 42, 26 and 12 ppm over the first six nanoseconds and within the 5
ppm scatter of a 1 ns fit from 8 ns on. The low point of the ph0 plate was -53 mV 2 ns after en and -17 mV at 12
ns. nmos_lvt was not enough (292, 90, 46 and 26 ppm in the same spans at ss), and moving the fine bank's switches
to slvt as well changed nothing (142, 9 and 0 ppm).

A closed slvt switch also conducts better at its 0.3 V source, so bands with closed elements run slower. The code
for 4 GHz moved from band 59, fine 49 to band 59, fine 75 at ss, from band 43, fine 43 to band 44, fine 53 at tt,
and from band 13, fine 37 to band 14, fine 38 at ff. The dco bench holds every row it held before (schematic,
before: the CI run of 4f2f172, after: the same tree with this cell):

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| fmin_ghz | 2.206 | 2.186 | 1.334 | 1.320 | 3.522 | 3.492 |
| fmax_ghz | 6.352 | 6.353 | 4.752 | 4.752 | 7.888 | 7.888 |
| overlap_min_pct | 57.2 | 56.2 | 58.2 | 56.3 | 56.2 | 54.0 |
| overlap_min_mhz | 93.1 | 86.1 | 165.7 | 156.0 | 47.7 | 45.8 |
| startup_ns | 4.82 | 4.87 | 7.97 | 8.05 | 3.03 | 3.05 |
| startup_reset_ns | 3.20 | 3.25 | 5.02 | 5.13 | 2.17 | 2.19 |
| fine_dnl_lsb | 0.099 | 0.093 | 0.378 | 0.402 | 0.300 | 0.274 |
| fine_range_steps | 2.27 | 2.17 | 2.39 | 2.21 | 2.17 | 2.21 |
| fine_excess_mhz | 100.2 | 93.9 | 187.9 | 167.8 | 49.7 | 49.9 |
| core_power_mw | 1.91 | 1.87 | 1.19 | 1.18 | 3.04 | 2.99 |

The two start-up rows at ss were missed before and move further out, by 0.08 and 0.11 ns.

In the loop the drift is gone at ss. With this cell the locked run at ss gave 3997.21 MHz at fine 74 from 13.6 to
29.6 ns after en and 3997.22 MHz at 41.6 to 49.6 ns, where the rvt cell had run 38 ppm fast at fine 48 from 9.6 to
13.6 ns against the same code at 41.6 ns.

## Other benches with this cell

We ran every other bench with a row that simulates the DCO at tt, ss and ff (schematic, tree of 4f2f172 with this
cell). Every row that was met before is met, and the rows that were missed before are missed by the same amount
(bbpd_offset_mismatch, 2.73, 3.24 and 3.21 ps at tt, ss and ff). Before is the CI run of 4f2f172.

| bench | figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|---|
| loop | phase_step_error_pct | 6.2 | 19.2 | 23.0 | 3.2 | 0.2 | 0.7 |
| loop | jitter_pp_ps | 0.367 | 0.390 | 0.378 | 0.355 | 0.268 | 0.335 |
| loop_spread | frequency_step_error_pct | 1.6 | 6.4 | 10.0 | 6.8 | 0.9 | 5.2 |
| loop_spread | jitter_pp_ps | 0.288 | 0.321 | 0.215 | 0.368 | 0.203 | 0.220 |
| model | rj_ps | 0.484 | 0.420 | 0.659 | 0.738 | 0.305 | 0.263 |
| model | peak_reduction_db | 20.03 | 20.10 | 20.27 | 20.34 | 20.20 | 20.07 |
| model | readout_error_pct | 0.76 | 0.17 | 0.24 | 0.22 | 0.26 | 0.62 |
| mux | step_error_ps | 0.611 | 0.536 | 0.870 | 0.849 | 0.410 | 0.398 |
| mismatch | spacing_err_3sigma_ps | 2.599 | 2.324 | 2.510 | 2.388 | 2.253 | 2.128 |
| mismatch | duty_low_pct | 48.79 | 48.84 | 48.59 | 48.61 | 48.97 | 49.00 |
| mismatch | duty_high_pct | 51.35 | 51.27 | 51.30 | 51.26 | 51.31 | 51.25 |
| outbuf | duty_pct | 50.01 | 49.99 | 49.87 | 49.86 | 50.08 | 50.07 |

agree_phase_step (the loop's phase_step_error_pct) is now met at ss, where it was missed before, and at tt it is
19.2 % against a limit of 20 %. There the transistor run first crosses the detector's threshold at edge 5.15 and
the model at 6.14 (6.13 and 6.40 before). We did not analyse it further. The loop at tt and ss ran on a tree whose
cell differs from this one in comments only.

Not run with this cell: the doubled wire loads, the corner crossings and any noise figure beyond the model's (the
slvt switches leak more while open).
