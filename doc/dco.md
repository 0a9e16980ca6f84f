# DCO

The DCO is a ring of five pseudo-differential stages with cross-coupled keepers, so it gives ten phases and
ph[k] rises k·T/10 after ph0. Its frequency is set by MOS varactors hung on the ten phases. Every varactor is a
pmos_lvt with its gate on a phase and its source and drain on a code line. A line at vdd puts the element in
circuit (the channel inverts while the phase is low), and a line at vss leaves only overlap and fringe
capacitance. A higher code takes elements out and raises the frequency.

| port | dir | meaning |
|---|---|---|
| vdd, vss | supply | 0.7 V |
| en | in | runs the ring while high; while low ph0 is held low and ph5 high |
| coarse[5:0] | in | band, binary |
| fine[6:0] | in | fine code within the band |
| ph[9:0] | out | the ten phases |

## Bank weights

Every weight is the fin count times the gate length of its varactors. The code lines are driven by static gates,
so the wire load on a line carries no weight, and a heavier wire load on the phases scales every element
together. This replaces the switched capacitors of the first cut, whose open plates left C·Cp/(C+Cp) in circuit
and tied every weight to its own 0.15 fF wire load (design review, finding M1).

We chose the varactor over identical switched cells on fewer nodes by measurement. A single varactor per
element and phase costs one transistor, against a capacitor, a switch and a wire load for a switched cell, and
its capacitance follows the devices rather than cfac, which narrows the corner spread of the slowest band
(finding M6). The swing of one fin, from a gate ramp over the full supply with the line at vdd and at vss, was
measured at each corner.

| varactor | tt | ss | ff |
|---|---|---|---|
| pmos_lvt, l = 20 nm, swing a fin | 0.0251 fF | 0.0214 fF | 0.0324 fF |
| pmos_lvt, l = 540 nm, swing a fin | 0.647 fF | 0.515 fF | 0.895 fF |
| off capacitance a fin, any length | 0.0226 fF | 0.0211 fF | 0.0240 fF |

The nmos_lvt varactor swings about as much (0.0235 fF at 20 nm) and narrows the spread a little more, but it
needs a line low for an element in circuit. The pmos keeps the polarity of the existing code inverters and
decoder, so no line needs a driver of its own.

## Coarse bank

The coarse varactors are 540 nm long, so their off capacitance is 3.5 % of the swing and the bank's fixed load
costs little of fmax. Bits 0 to 3 switch 1, 2, 4 and 8 fins on every phase. coarse[5:4] switch three equal units
of 16 fins, because the device mismatch reaches these weights, and unit k is in circuit while coarse[5:4] is below
k (a NOR2, the coarse5 inverter and a NAND2). Every element sits on all ten phases, so each phase carries the same
load at every code.

## Fine bank

The top three fine bits are decoded into seven thermometer lines that switch seven identical units of 16 fins
on every phase, at the minimum length. The four LSBs are 10, 20, 40 and 80 fins in all. Placed on every phase,
an LSB would need one fin a phase, so the LSBs sit on fewer phases instead: bit 0 on one complementary pair, bit 1
on another, bits 2 and 3 on two and four pairs. Every phase carries 10 to 20 of their fins, and both phases of a
pair carry the same fins.

The decoder is one static gate for each unit, driven straight from the fine pins. Unit k is in circuit while
fine[6:4] is below k.

| unit | in circuit while | gate |
|---|---|---|
| 1 | fine[6:4] = 0 | NOR3 |
| 2 | fine[6:4] < 2 | NOR2 of fine5, fine6 |
| 3 | fine[6:4] < 3 | AOI21, not (fine4·fine5 + fine6) |
| 4 | fine[6:4] < 4 | inverter of fine6 |
| 5 | fine[6:4] < 5 | OAI21, not ((fine4 + fine5)·fine6) |
| 6 | fine[6:4] < 6 | NAND2 of fine5, fine6 |
| 7 | fine[6:4] < 7 | NAND3 |

The fine unit is 16 fins rather than 8 so that an LSB step (1.6 MHz at tt) stands well above the reading noise of
a one-period window (failure note "fine DNL lost in the reading noise"). The fine range is then 4.5 coarse steps.

## Enable

While en is low, ph0 is held low and ph5 high, and the stage that drives ph0 has its pull-up stacked with a
device on en. ph0 is therefore the first phase to rise after en. The first cut held ph0 high, and its first rise
came 0.68 of a period after en.

## Loads

In the core each phase drives two 2-fin inverter gates (the output buffer, the counter or the dummies) and 11 fins
of the mux's select gate and enable-flop clock, and the mux and divider switch while the ring runs. The DCO is
therefore characterised inside the core itself. The core deck (benches/dco.sp) instantiates top/hubrotor_core.sp
with the loop's own drive: kit inverters on en, div_rst_n and every code pin, and ref, rot, mon_en and mon_clr held
low by kit inverters. div_rst_n is released 0.3 ns after en, so the mux and divider run in every measured window.
The deck uses the loop's settings: trap at a 2.5 ps maximum step, KLU with reltol = 1e-4 and the default vntol.
No load factor is applied anywhere.

The 128-point band table and the three start-ups run on a lighter sweep deck (benches/dco_sweep.sp). It holds
the cell alone, with the gate area of each phase lumped into two inverters and the same wire loads, at the same
settings. The bench prints the sweep's offset from the core in the band that serves 4 GHz (`sweep_offset_pct`),
and every figure near 4 GHz comes from the core.

| function | deck | returns |
|---|---|---|
| `measure_codes(folder, codes)` | core | GHz at each (coarse, fine) |
| `measure_fine_law(folder, band)` | core | Hz at fine 0, and the weight in Hz of each fine bit 0 to 6 switched alone |

## Measurement

A code is measured over a window that starts 0.2 ns after the code changes and lasts 1.6 periods, in which every
phase completes one period (rising to rising or falling to falling, whichever ends first). The frequency is the
mean over the ten phases. The sweep waits 0.1 ns and averages at least three phases over 1.1 periods. It is four
runs of 16 bands, each started from en, and the first and last runs also hold the start-ups: ten full-swing cycles
of ph0 from en in the slowest and fastest bands (`startup_ns`), and at the sequencer's reset code, coarse 32 and
fine 64 (`startup_reset_ns`). The window lengths come from a rough period model of the corner, and a window that
turns out short is an error, never a shorter average. A run that ngspice stops with "timestep too small" is run
once more at a 1.5 ps step, and `runs_retried` counts them.

The DNL is taken in the band that serves 4 GHz. The four LSB codes (1, 2, 4, 8) and the unit codes (16 to 112)
give the weight of every element switched alone. The weights add in period, where the ring's delay grows with its
load, and the law is read back in frequency, so a step grows with f² across the band as it does on the ring.
`fine_dnl_weights_lsb` is the worst |step/mean step - 1| of that law over the 127 steps. The codes on both sides
of every thermometer boundary (15/16 to 111/112) are measured as a check, and `fine_dnl_boundary_lsb` is the
worst of those steps against the measured mean step from code 0 to 127. `fine_dnl_lsb` is the larger of the two.
A reading of one period carries 15 to 20 ppm of variation from code to code (about 0.05 LSB at tt), and the
weight law adds the errors of up to five readings.

Supply pushing (`pushing_mhz_per_mv`) is read at the 4 GHz code in two more core runs at the corner's supply
-1 % and +1 %.

The dco_wire bench (`python3 -m hubrotor.benches.dco --wire`) measures only what rests on the bank weights, for
rows with the wire loads moved: both bands of every carry of 8 bands (7/8 to 55/56) in one sweep run, the seven
bands around the one that serves 4 GHz in a second, and the fine law of that band in the core. Its
`overlap_min_pct` is the least overlap over the pairs it measured.

## Results

The figures below come from `signoff sim` runs of the dco and dco_wire benches on the schematic, one corner at a
time, on the tree of commit 890dc42 (the cells and benches of that commit). The band table, start-up and overlap
figures come from the sweep deck, and the fine law, DNL, 4 GHz code, pushing, phase spacing and power from the
core.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| fmin_ghz | ≤ 3.8 | 2.984 | 2.364 | 3.414 |
| fmax_ghz | ≥ 4.2 | 6.339 | 4.818 | 7.783 |
| overlap_min_pct | ≥ 30 | 78.4 | 79.3 | 77.3 |
| overlap_min_mhz | ≥ 20 | 140.6 | 175.8 | 120.7 |
| startup_ns | ≤ 5 | 3.41 | 4.31 | 2.98 |
| startup_reset_ns | ≤ 5 | 2.50 | 3.20 | 2.13 |
| fine_dnl_lsb | ≤ 0.5 | 0.09 | 0.11 | 0.15 |
| fine_dnl_weights_lsb | | 0.09 | 0.11 | 0.15 |
| fine_dnl_boundary_lsb | | 0.06 | 0.11 | 0.10 |
| fine_range_steps | ≥ 1.8 | 4.52 | 4.63 | 4.23 |
| fine_excess_mhz | ≥ 20 | 156.6 | 197.3 | 133.9 |
| band_4g, fine_4g | | 30, 61 | 52, 62 | 15, 67 |
| fine_lsb_mhz | | 1.630 | 2.096 | 1.405 |
| pushing_mhz_per_mv | | 4.39 | 6.02 | 2.69 |
| sweep_offset_pct | | -0.02 | 0.16 | -0.15 |
| phase_spacing_max_ps | | 0.21 | 0.22 | 0.20 |
| core_power_mw | | 1.83 | 1.16 | 2.94 |
| runs_retried | | 0 | 0 | 5 |
| cpu_s | | 316 | 336 | 478 |

With every wire load doubled (dco_wire, wfac = 2):

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| overlap_min_pct | ≥ 30 | 78.2 | 79.0 | 77.4 |
| fine_dnl_lsb | ≤ 0.5 | 0.10 | 0.11 | 0.48 |
| fine_range_steps | | 4.51 | 4.57 | 4.31 |
| cpu_s | | 156 | 154 | 187 |

The first cut's banks gave a fine DNL of 2.37 LSB at tt and a band overlap of 31 % in the same case, because
each weight rested on its wire load. The varactor weights move by a few tenths of a percent.

Start-up is met at every corner. The slowest band runs at 2.36 GHz at ss against 3.41 GHz at ff, a ratio of 1.44
where the first cut's ideal capacitors gave 2.64 (failure note "start-up from the slowest band takes over 5 ns
at ss").

Supply pushing at the 4 GHz code is 2.7 to 6.0 MHz/mV. A 1 % supply step therefore moves the ring by 19 to
40 MHz, 13 to 29 fine LSBs, which the loop must absorb.

## CPU

The dco bench takes 5 to 8 CPU minutes a corner, against 583 to 802 s with the first cut's banks, and dco_wire
under 3. The DCO holds 274 transistors and 43 capacitors, against 252 and 380 in the first cut. Part of the saving
comes from shorter windows, because the rough band model follows the narrower band range.

| corner | dco | dco_wire (wfac = 2) |
|---|---|---|
| tt | 316 s | 156 s |
| ss | 336 s | 154 s |
| ff | 478 s, five runs again at 1.5 ps | 187 s |

## Benches that fit the DCO

The loop, loop_spread, mux and model benches fit the DCO from the core at their corner. The mux bench starts its
code search at the band that serves 4 GHz with the varactor banks (30, 52 and 15 at tt, ss and ff). These runs
were made on the schematic with the cells of commit e5fa079.

| bench, corner | result | CPU |
|---|---|---|
| mux, tt | step error 0.64 ps, 0 edge errors, band 30, fine 60 | 304 s |
| mux, ss | step error 1.01 ps, 0 edge errors, band 52, fine 60 | 273 s |
| mux, ff | step error 0.47 ps, 0 edge errors, band 15, fine 66 | 311 s |
| loop, tt | not locked: one reversal only (locked run at trtol 1, see below) | 1041 s |
| loop, ss | locked, jitter 0.86 ps, last phase error -2.5 ps, preset error +1014 ppm, phase-step figure 55.2 % | 633 s |
| loop, ff | locked, jitter 0.48 ps, last phase error 4.6 ps, preset error +272 ppm, phase-step figure 26.6 %, both runs at trtol 1 | 1251 s |
| loop_spread, tt | not locked: last phase error -9.0 ps (locked run at trtol 1) | 987 s |
| loop_spread, ss | locked, jitter 1.60 ps, last phase error 0.35 ps, frequency-step figure 13.6 % | 484 s |
| loop_spread, ff | locked, jitter 1.60 ps, last phase error -1.07 ps, frequency-step figure 7.2 %, both runs at trtol 1 | 1170 s |
| model, tt | stopped in its noise run | about 13 min |
| model, ss | stopped in its noise log check | about 6 min |

At tt both loop runs stopped with "timestep too small" at 4.76 ns (time step 3e-24 s) at xtrtol 7, and their
locked runs went to trtol 1, where the ring runs about 500 ppm faster than in the fit. The same deck passes that
instant with its step cut to 2.4 ps or at xtrtol 6, and a loop run at tt that retries once at 2.4 ps before
trtol 1 locked (jitter 0.59 ps, last phase error -1.9 ps, phase-step figure 22.0 %, 709 CPU s), and so did
loop_spread (jitter 1.61 ps, last phase error -0.15 ps, frequency-step figure 7.0 %, 633 CPU s). That retry is a
change of the loop bench and is not on this branch.

The start-up holds off the corners too: at ss and -20 °C the dco bench reads 3.39 ns from the slowest band and
2.56 ns at the reset code (fmin 3.00 GHz, fmax 5.88 GHz).

At tt the model's noise run failed to reach the operating point of its first bias point (gmin and source stepping
failed, ngspice naming internal nodes of the varactors). At ss all ten bias points were solved and their spectra
written, but the varactors' singular-matrix warnings also come during true gmin stepping, which the bench's log
check does not accept. The model figures at every corner, and whether the planted fault is caught, are open.
