# Mismatch bench

The `mismatch` bench gives every transistor of the analog core its own random threshold offset and measures three
things over 60 seeds: the spacing of the ten DCO phases, the duty cycle of clk_out and the decision offset of the
bang-bang detector. The spacing and duty come from the core (top/hubrotor_core.sp) as it is, so the ring carries
its real phase loads (mux, output buffer, counter and phase dummies), the mux and divider run, and clk_out drives
the 40 fF serializer load. The detector is measured in a deck of its own. No trim is applied.

## Offsets

The offset is the BSIM-CMG instance parameter DELVTRAND with a sigma of 10 mV. Each device's value depends only on
the seed and the device's full hierarchical name (for example `xcore.xdco.nen0n`): the SHA-256 digest of
`seed:name` gives a uniform number, and the normal quantile of that number times 10 mV is the offset. Adding,
removing or reordering any other device therefore leaves a device's offset unchanged, and a netlist that places a
cell under a new name gets new values for that cell only.

The names come from the core netlist. Every cell that the core places exactly once (dco, phase_mux, div16, bbpd,
outbuf and moncount) is found with its instance path, and a cell placed inside one of them gets a copy of its own
for each placement, so no two placed devices share an offset. The 17 phase dummies share one definition and
keep their nominal devices, since their mismatch only moves the gate load on a phase. The netlist writer fails
on:

- a cell that is missing, placed twice in the core, or has no transistor,
- a device line without four terminals and a kit model,
- a device that already has an offset,
- an instance of a cell that the netlist does not define, or a hierarchy deeper than eight levels,
- a seed that is not a whole number, or a name that is not a dotted hierarchical name.

A positive DELVTRAND lowers the threshold magnitude of either device type by exactly its value. At each corner
the bench checks this on every kit flavour (nmos and pmos in lvt, rvt, slvt and sram at 20 nm, and lvt at
50 nm) by the gate voltage at a constant current, and fails if any of them is more than 2 % off.

## Core runs

1. **Code.** The DCO bench's `measure_codes` gives the frequency at both ends of the fine range of a band
   guessed for the corner. The band is moved until its fine range holds 4 GHz, and the fine code is
   interpolated between the two ends.
2. **Nominal start.** The core without offsets starts from power-up (uic, en at 0.1 ns, div_rst_n released at
   0.5 ns) at a 2.5 ps step, and the last 2.2 cycles of the 1.1 ns run are saved with every node. The bench
   fails if the periods in that stretch spread by more than 0.2 %.
3. **Seed runs.** Each seed starts from the saved node voltages 0.1 of a cycle ahead of the last rising edge of
   ph0 or ph5, set with `.ic` and held while the operating point is solved. The run lasts one cycle and 4 %
   past that edge at 200 steps a cycle. The spacing cycle starts with the first phase edge after 0.06 of a
   cycle, and the duty is taken from the first clk_out pulse after it, because the buffer delay leaves an
   earlier pulse from the nominal state.

The controls are DC sources behind kit inverters, with dco_en and div_rst_n high and rot, mon_en, mon_clr and ref
low. early and the counter outputs drive kit buffers, as in the loop bench.

## Detector stage

The detector is placed by its ports only (vdd vss ref div early), so the stage serves any cell with that
interface. Every seed gets a copy of the cell with the offsets of the core's instance (`xcore.xpd`), so a seed's
detector is the same die as its core run. All 60 copies and the nominal cell sit in one deck
(benches/mismatch_bbpd.sp), each with its own supply (0.25 Ω and 200 pF), its own kit BUFx2 drivers for ref and
div from 20 ps-edge sources, 0.5 fF on ref, div and early, and a kit inverter as the logic's input. The
reference period is 4 ns, and div's period differs from it by the ramp step, so the skew moves by one step each
cycle. A decision taken at a ref rise is read from early 0.95 of a period later, just before the next ref rise,
which holds for a retimed output and for a latched one. The first decision after the uic start is dropped.

Each seed's flip is found with three ramps, each across the flip that the ramp before found:

| run | step | span | decisions |
|---|---|---|---|
| ramp1 | 2 ps | ±6 ps about equal edges | 7 |
| ramp2 | 0.4 ps | ±1.4 ps | 8 |
| ramp3 | 0.1 ps, rising and falling | ±0.5 ps | 11 each way |

The seed's offset is the mean of its rising and falling flips, as in the bbpd bench, and each flip is the
threshold that misclassifies the fewest decisions (`flip_offset`). The skew is the div edge less the ref edge at
the detector's pins, so the driver skew is included. The bench fails if a ramp does not cross its flip, if a
stage's driver skew spreads by more than 0.5 ps over a ramp, or if a level shift would move an edge by more than
7 ps.

A source of its own for every stage set two breakpoints an edge each, and with 122 stages on their own skews the
last ramp took 427 time points a cycle against 165 for shared edges (tt, 884 CPU s for the stage). The sources of
a run therefore share their edge times, and each stage's own centre is set by raising its source's levels, which
moves the crossing earlier along the 20 ps edge. The kit driver's delay moves with the raised levels too (6.42 ps
for a 6 ps shift at tt), and a lowered source swings too little (a 6 ps late shift moved the output by 17 ps), so
only early shifts are used and the first run calibrates the law on four extra nominal stages at 1.5 to 7 ps. Every
flip is then read against that stage's own measured edges. A trial on ten seeds at tt gave flips within 0.07 ps
of those with a source for every stage.

## Figures

| figure | definition |
|---|---|
| spacing_err_3sigma_ps | for each of the ten adjacent pairs, \|mean\| + 3 sigma over seeds of the signed delay less T/10, worst pair |
| spacing_err_3sigma_bound_ps | the same with sigma at the upper end of its 95 % interval, worst pair |
| spacing_worst_pair, spacing_mean_ps, spacing_sigma_ps | the worst pair (pair k runs from ph[k] to ph[k+1]), its mean and sigma |
| duty_low_pct, duty_high_pct | mean − 3 sigma and mean + 3 sigma of the clk_out duty over seeds, at half the supply |
| duty_low_bound_pct, duty_high_bound_pct | the same with sigma at the upper end of its 95 % interval |
| bbpd_offset_3sigma_ps | \|mean\| + 3 sigma of the detector's decision offset over seeds, a magnitude |
| bbpd_offset_3sigma_bound_ps | the same with sigma at the upper end of its 95 % interval |
| bbpd_offset_mean_ps, bbpd_offset_sigma_ps, bbpd_offset_nominal_ps | mean and sigma over seeds, and the nominal cell's offset |
| bbpd_hysteresis_worst_ps, bbpd_mixed_band_ps | largest falling less rising flip of a seed, and widest band of mixed decisions in ramp3 |
| bbpd_skew_spread_ps, bbpd_unclean_decisions | spread of the driver skew over the zero-shift stages, and decisions read off a rail |
| period_sigma_ps, threshold_shift_mv | sigma of the ring period, and the threshold shift of the flavour furthest from 10 mV |
| cpu_detector_s, cpu_codes_s, cpu_start_s, cpu_seeds_s, cpu_s | CPU seconds of each stage and of the whole bench |

T is each seed's own period, and sigma is taken over the seeds with n − 1. The bench writes seeds.csv with every
seed's period, duty, detector offset and hysteresis, and pair errors.

## Confidence

A 3-sigma figure from N seeds carries the error of the sigma estimate. For normal data (N − 1)s²/σ² follows a
chi-square distribution with N − 1 degrees of freedom, so the 95 % interval of σ is s·√((N − 1)/χ²(0.975)) to
s·√((N − 1)/χ²(0.025)). For 60 seeds that is 0.848 s to 1.220 s (for 30 seeds 0.796 s to 1.344 s). The bound
figures put the upper end into the 3-sigma figure (|mean| + 3 · 1.220 s, or mean ± 3 · 1.220 s for the duty).
The mean's own error (s/√60, 0.13 s) is not in the bound. A bound that passes its limit says that the row holds
at 97.5 % confidence on sigma. A figure that passes while its bound does not says that 60 seeds cannot tell.

## Results

The figures come from the schematic, each from `signoff sim signoff/hubrotor.toml mismatch --corner C` at wfac = 1
on 60 seeds: tt on commit eb57997, ss and ff on commit 17c0131 of branch mismatch (the two differ only in the
tolerance of the level-shift law's check, which the tt run passed). Limits are those of the specification, and
bbpd_offset_mismatch is a project row.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| spacing_err_3sigma_ps | ≤ 3 | 2.599 | 2.510 | 2.253 |
| its 95 % bound | | 3.164 | 3.054 | 2.748 |
| worst pair, its mean and sigma (ps) | | 9, 0.027, 0.857 | 9, 0.037, 0.825 | 9, 0.002, 0.750 |
| duty_low_pct | ≥ 48 | 48.786 | 48.585 | 48.968 |
| its 95 % bound | | 48.505 | 48.288 | 48.711 |
| duty_high_pct | ≤ 52 | 51.349 | 51.298 | 51.307 |
| its 95 % bound | | 51.631 | 51.596 | 51.564 |
| duty mean and sigma (%) | | 50.068, 0.427 | 49.942, 0.452 | 50.138, 0.390 |
| bbpd_offset_3sigma_ps | ≤ 2 | 2.907 (missed) | 2.758 (missed) | 3.322 (missed) |
| its 95 % bound | | 3.323 | 3.311 | 3.658 |
| detector mean, sigma and nominal (ps) | | 1.015, 0.631, 0.900 | -0.240, 0.839, -0.391 | 1.794, 0.510, 1.690 |
| worst hysteresis, mixed band (ps) | | -0.294, 0 | -0.299, 0 | -0.297, 0 |
| period sigma (ps) | | 1.618 | 1.538 | 1.442 |
| code (band, fine) and core frequency (GHz) | | 42, 96, 3.9992 | 58, 98, 3.9970 | 12, 91, 3.9985 |
| nominal start retried at 2 ps | | no | no | yes |

The spacing and duty rows are met at every corner, but the 95 % bound of the spacing figure passes 3 ps at tt
and ss, so 60 seeds show the row met with less than 97.5 % confidence there. The duty bounds stay inside 48 to
52 %. Pair 9 (ph9 to ph0) is the worst at every corner, with each pair's sigma between 0.66 and 0.86 ps at tt.

The detector row is missed at every corner. The present cell's nominal offset already takes up to 1.7 ps, and
its sigma under mismatch is 0.51 to 0.84 ps. The failure note on the detector offset under mismatch gives the
cause. The seeds' falling and rising flips differ by -0.19 to -0.30 ps, and no decision fell in a mixed band or
off a rail.

The split into halves shows why 30 seeds were not enough. Seeds 1 to 30 and 31 to 60 give a spacing figure of
2.33 and 2.92 ps at tt, 2.22 and 2.90 ps at ss, and 2.07 and 2.55 ps at ff, and a detector figure of 2.34 and
3.35 ps at tt. The earlier 30-seed table (cells of commit 11586cd, offsets dealt in netlist order to the dco,
phase_mux, outbuf and moncount only) gave 2.41, 2.56 and 2.15 ps and duty limits of 48.2 to 51.8 %. With the
same dealing, the design review's seeds 31 to 60 gave 2.30 ps and 48.44 to 51.46 % at ss.

The level shift moves a detector's edge shape a little as well as its time. The nominal cell read 0.900 ps at tt
with the shared sources against 0.839 ps with a source of its own (commit bb03208) and 0.808 ps in the bbpd
bench, and over the 60 seeds the mean and sigma moved from 0.988 and 0.646 ps to 1.015 and 0.631 ps.

## CPU

| CPU s | tt | ss | ff |
|---|---|---|---|
| detector stage | 725 | 709 | 703 |
| code search | 19 | 21 | 55 |
| nominal start | 11 | 11 | 22 |
| 60 seeds | 287 | 334 | 255 |
| whole bench | 1042 | 1074 | 1035 |

The runs shared the 8 cores with other simulations (load average 4 to 8). A core seed run costs 4.3 to 5.6 CPU s,
so 60 seeds cost 255 to 334 s a corner against 184 to 238 s for 30 seeds in the CI run of 890ac61.

The detector stage costs more than the seeds. Its three runs simulate about 2,500 stage-cycles (65 stages for 8
cycles, 61 for 9, and 122 for 12), at about 200 time points a cycle and 46 devices a stage, which is about
1.4 ms a stage and time point. The last run is 60 % of it. Looser tolerances are not a way out, because a trial of
the stage with reltol = 1e-3 stopped in its first run with "timestep too small" at tt. The levers left are a last ramp one way with
the hysteresis taken from a few seeds ramped both ways (about 25 % less, since the hysteresis was -0.19 to
-0.30 ps on every seed at every corner), and fewer seeds for the detector alone.

## Not covered

- The phase dummies keep nominal devices (above).
- The DCO's band overlap at the binary carries and its fine DNL are not measured under mismatch. They need the
  frequency at both ends of the fine range of the two bands either side of each carry near the 4 GHz band, and
  for DNL the weight of every fine element, per seed. Each code costs a core run of one to two cycles per seed
  (about 4.5 CPU s at tt), so two carries at four codes add about 2,200 CPU s a corner, and a DNL sweep far more.
  A DCO-only deck of the ring with its real loads, started from a nominal state at each code, would cut that by
  the share of the core that is not the ring (about two thirds of the devices).
