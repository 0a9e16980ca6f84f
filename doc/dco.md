# DCO

The DCO is a ring of five pseudo-differential stages with cross-coupled keepers, so it gives ten phases and
ph[k] rises k·T/10 after ph0. Its frequency is set by switched capacitors hung between the two phases of each
complementary pair (ph0/ph5, ph6/ph1, ph2/ph7, ph8/ph3, ph4/ph9). Every pair carries the same elements, so the
ten phase steps stay equal at every code. A higher code removes capacitance and raises the frequency.

| port | dir | meaning |
|---|---|---|
| vdd, vss | supply | 0.7 V |
| en | in | runs the ring while high; while low ph0 is held high and ph5 low |
| coarse[5:0] | in | band, binary |
| fine[6:0] | in | fine code within the band |
| ph[9:0] | out | the ten phases |

## Ring

Every device of the ring is a single 20 nm gate or a series stack of them. Each stage has a stacked side, the
input in series with a foot (true half) or a head (complement half), which stage 1 needs for en and the other
stages copy so that all five have the same delay. The other side is the current-setting device, a stack of two
20 nm gates on the same input, so both edges of a stage pass through two gates in series. The keepers are
two-gate stacks too, with 3/4 of the current-setting device's fins, so their ratio to the stage does not move
between corners. Every inner stack node carries 0.02 fF, because the kit's cards leave it without capacitance.

| device | gates in series | fins | role |
|---|---|---|---|
| Na*n, Nb*p | 1 | 80 | input of the stacked side |
| Na*s, Nb*s | 1 | 80 | foot or head, en on stage 1 and a rail elsewhere |
| Na*p1/2, Nb*n1/2 | 2 | 92 | current-setting side |
| Nk*1/2 | 2 | 69 | keepers, 3/4 of the current-setting stack |

The ring replaces one whose 50 devices had 50 nm gates, which ASAP7 cannot draw. We sized it so that the band
table and the 4 GHz code stay where the banks were sized, and the banks are unchanged. The sizes were chosen on
the sweep deck held at one code, with the cell alone and the phases' lumped loads (schematic, tree of 92b06ed with
the ring replaced as listed, and the built ring as in 36e34c5). The step spread is the largest minus the smallest
of the ten phase steps in one cycle, worst over the codes of the table.

| ring | tt slowest, GHz | tt fastest | ss slowest | ss fastest | ff slowest | step spread, ps |
|---|---|---|---|---|---|---|
| 50 nm gates, before | 2.186 | 6.353 | 1.320 | 4.757 | 3.492 | 2.56 |
| every 50 nm device as two 20 nm gates, same fins | 1.694 | 4.727 | 1.072 | 3.566 | 2.569 | 1.31 |
| the same, twice the fins | 2.586 | 5.081 | 1.709 | 3.872 | 3.685 | 0.88 |
| four gates on the stacked side (148 fins), one-gate current device (36) | 2.175 | 7.672 | 1.351 | 5.723 | 3.422 | 6.53 |
| as built | 2.306 | 6.277 | 1.467 | 4.767 | 3.485 | 0.90 |

With every 50 nm device as a two-gate stack the ring is loaded mostly by its own gates, so more fins buy almost
no speed and the fastest band stays under 4.2 GHz at ss (failure note "dco-ring-20nm"). A four-gate stacked side
against a one-gate current device is fast enough, but its halves' steps differ by up to 6.5 ps and the sign of the
difference changes between the slowest and the fastest band. The built ring's fastest bands and its slowest band at
ff are within 1.2 % of the former ring, and its slowest band is 5.5 % faster at tt and 11 % at ss. That band
moves by 2.38 between ss and ff instead of 2.64, so it rises at ss from 1.32 to 1.47 GHz and stays at 3.48 GHz
at ff. The 4 GHz code at tt moves from band 44, fine 53 to band 42, fine 78.

## Coarse bands

The six coarse bits switch binary-weighted capacitor pairs, from 1.35 fF to 38.7 fF a plate. Each element is two
capacitors joined by one nmos switch, which sits at the virtual ground between the pair and serves both phases.
The 64 bands run from 2.31 to 6.28 GHz at tt, and adjacent bands overlap by more than half a band. The switches
are slvt. A pair that opens away from its phases' crossing is left about 0.3 V off its running level, and only the
open switch's subthreshold current brings it back; with rvt switches the ring ran 341 ppm fast 1 to 5 ns after en
at ss and still 14 ppm fast 50 ns later, with slvt 135 ppm and then under 10 ppm from 5 ns on
(doc/failures/dco-settling-after-enable.md).

## Fine bank

The top three fine bits are decoded into seven thermometer lines that switch seven identical unit cells. The four
LSBs switch binary fractions of the same unit (1/16 to 8/16). A unit cell is 0.48 fF a plate with a 4-fin switch,
and the LSB switches shrink with their capacitors (2, 1, 1 and 1 fins). Each plate has its own switch to vss, so
a closed plate sits at vss with full gate drive. The bridge switch of the first bank left closed plates 0.25 to
0.39 V above vss, and its weights then depended on the switch's gate drive.

An open plate keeps its 0.15 fF wire load whatever the element's size, so the LSB capacitors are not binary
(0.0703, 0.1082, 0.1706 and 0.279 fF). They were sized from the measured weights at tt on the 50 nm ring so that the four LSBs
together are 15/16 of a unit.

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

Note that an open plate swings below vss and pumps its own level up through the switch. The frequency therefore
settles for about 150 ps after a fine switch opens, against one stage delay after a switch closes, which is the
large part of the step only; a coarse pair's offset decays over a few nanoseconds more (above). Every measured code
waits 0.2 ns before its window.

## Loads

In the core each phase drives two 2-fin inverter gates (the output buffer, the counter or the dummies) and 11 fins
of the mux's select gate and enable-flop clock, and the mux and divider switch while the ring runs. The DCO is
therefore characterised inside the core itself. The core deck (benches/dco.sp) instantiates top/hubrotor_core.sp
with the loop's own drive: kit inverters on en, div_rst_n and every code pin, and ref, rot, mon_en and mon_clr held
low by kit inverters. div_rst_n is released 0.3 ns after en, so the mux and divider run in every measured window.
The deck uses the loop's settings: trap at a 2.5 ps maximum step, KLU with reltol = 1e-4 and the default vntol.
No load factor is applied anywhere.

The core costs 16 to 18 CPU seconds per simulated nanosecond, so the 128-point band table and the three start-ups
are run on a lighter sweep deck (benches/dco_sweep.sp). It holds the cell alone, with the gate area of each phase
lumped into two inverters and the same wire loads, at the same settings. The bench prints the sweep's offset from
the core in the band that serves 4 GHz (`sweep_offset_pct`), and every figure near 4 GHz comes from the core.

| function | deck | returns |
|---|---|---|
| `measure_codes(folder, codes)` | core | GHz at each (coarse, fine) |
| `measure_fine_law(folder, band)` | core | Hz at fine 0, and the weight in Hz of each fine bit 0 to 6 switched alone |

## Measurement

A code is measured over a window that starts 0.2 ns after the code changes and lasts 1.6 periods, in which every
phase completes one period (rising to rising or falling to falling, whichever ends first). The frequency is the
mean over the ten phases. One period is enough, because a period repeats within about 20 ppm from one cycle to
the next with the divider running. The sweep waits 0.1 ns and averages at least three phases over 1.1 periods,
which holds the band table within 0.1 %. It is four runs of 16 bands, each started from en, and the first and
last runs also hold the start-ups: ten full-swing cycles of ph0 from en in the slowest and fastest bands
(`startup_ns`), and at the sequencer's reset code, coarse 32 and fine 64 (`startup_reset_ns`). The window lengths
come from a rough period model of the corner, and a window that turns out short is an error, never a shorter
average. A run that ngspice stops with "timestep too
small" is run once more at a 1.5 ps step, and `runs_retried` counts them (failure note "sweep stopped with timestep too small").

The DNL is taken in the band that serves 4 GHz. The four LSB codes (1, 2, 4, 8) and the unit codes (16 to 112)
give the weight of every element switched alone. The weights add in period, where the ring's delay grows with its
load, and the law is read back in frequency, so a step grows with f² across the band as it does on the ring.
`fine_dnl_weights_lsb` is the worst |step/mean step - 1| of that law over the 127 steps. The codes on both sides
of every thermometer boundary (15/16 to 111/112) are measured as a check, and `fine_dnl_boundary_lsb` is the
worst of those steps against the measured mean step from code 0 to 127. `fine_dnl_lsb` is the larger of the two.
The weight law and the boundary codes disagree by up to 0.25 LSB at a boundary. The LSBs switched together move
the frequency by more than the sum of their single weights at tt and by less at ff, and each measured code also
carries about 0.05 LSB of cycle-to-cycle variation from the running divider.

## Results

The figures below come from `signoff sim` runs of the dco bench on the schematic, one corner at a time, on the
tree of 36e34c5 (the 20 nm ring). The band table, start-up and overlap figures come from the sweep deck, and the
fine law, DNL, 4 GHz code, phase spacing and power from the core. The last column of each corner is the 50 nm
ring in the CI run of 92b06ed. At ff two sweep runs were run again at 1.5 ps, as before.

| figure | limit | tt | tt, 50 nm | ss | ss, 50 nm | ff | ff, 50 nm |
|---|---|---|---|---|---|---|---|
| fmin_ghz | ≤ 3.8 | 2.306 | 2.186 | 1.467 | 1.320 | 3.485 | 3.492 |
| fmax_ghz | ≥ 4.2 | 6.276 | 6.353 | 4.763 | 4.752 | 7.679 | 7.888 |
| overlap_min_pct | ≥ 30 | 56.3 | 56.2 | 57.1 | 56.3 | 54.3 | 54.0 |
| overlap_min_mhz | ≥ 20 | 84.3 | 86.1 | 139.2 | | 44.6 | |
| startup_ns | ≤ 5 | 4.61 | 4.87 | 7.24 | 8.05 | 3.05 | 3.05 |
| startup_reset_ns | ≤ 5 | 3.13 | 3.25 | 4.69 | 5.13 | 2.21 | 2.19 |
| fine_dnl_lsb | ≤ 0.5 | 0.22 | 0.08 | 0.32 | 0.39 | 0.35 | 0.39 |
| fine_dnl_weights_lsb | | 0.22 | 0.08 | 0.30 | | 0.31 | |
| fine_dnl_boundary_lsb | | 0.16 | 0.06 | 0.32 | | 0.35 | |
| fine_range_steps | ≥ 1.7 | 2.20 | 2.17 | 2.14 | 2.21 | 2.22 | 2.21 |
| fine_excess_mhz | ≥ 20 | 85.2 | 93.9 | 140.7 | | 48.5 | |
| band_4g, fine_4g | | 42, 78 | 44, 53 | 58, 84 | | 14, 70 | |
| fine_lsb_mhz | | 1.245 | 1.377 | 2.110 | 2.448 | 0.705 | 0.724 |
| sweep_offset_pct | | -0.11 | -0.16 | -0.16 | | -0.07 | |
| phase_spacing_max_ps | | 0.21 | 0.19 | 0.27 | | 0.11 | |
| core_power_mw | | 2.09 | 1.87 | 1.39 | 1.19 | 3.14 | 2.99 |
| runs_retried | | 0 | 0 | 0 | 0 | 2 | 2 |
| cpu_s | | 317 | 273 | 390 | 335 | 384 | 313 |

One start-up figure misses at ss. The slowest band must stay under 3.8 GHz at ff, and the ring's slowest band
moves by 2.38 between ss and ff, so at ss it runs at 1.47 GHz and ten cycles take 6.8 ns on their own (design
review, finding L10). At the reset code, coarse 32 and fine 64, the ring now starts within 4.69 ns at ss.

The fine bank is monotonic at every corner. The DNL is set by the LSBs, which were sized against the unit on the
50 nm ring. They weigh less against a unit at ss than at tt and more at ff. The boundary steps run from 0.95 to
1.16 LSB at tt, 1.17 to 1.32 at ss and 0.65 to 0.98 at ff.
`measure_fine_law` returns the measured f at fine 0 and the seven bit weights, each bit switched alone against
code 0. Note that the bit weights of the top three bits do not add up to the unit cells they switch. Bit 4 is
unit 1, bit 5 units 1 and 2, and bit 6 units 1 to 4, while code 112 switches units 1 to 7, whose steps grow with
f² across the band. A sum of bit weights therefore reads 4.3 MHz (3.4 LSB) low at code 127 at tt. The weight law
above, which adds the seven unit cells in period, is within 0.1 MHz there.

WIRE_LOADS

## Doubled wire loads

At ss with every wire load doubled (`--at wfac=2`, tree of 36e34c5, schematic) the bench reads fmin 1.460 GHz,
fmax 4.515 GHz, overlap 26.1 % (at the carry from band 31 to 32) and 88.4 MHz, start-up 7.28 ns and 4.76 ns at
the reset code, fine DNL 2.73 LSB and fine range 1.91 steps. The DNL misses as it did on the 50 nm ring (2.83 LSB),
because the LSB capacitors rest on their plates' wire load. The overlap now misses too, against 31.8 % on the
50 nm ring (failure note "dco-ring-20nm"). At ff with doubled loads it reads fmin 3.472 GHz,
fmax 7.448 GHz, overlap 24.3 % (carry 31 to 32) and 22.2 MHz, fine DNL 2.15 LSB and fine range 1.41 steps against
1.7, a new miss. We did not run tt with doubled loads on this ring.

## In the loop

The loop benches lock on this ring at every corner spread off and at tt and ff at full depth, but not at full
depth at ss, where the last phase error reads -5.42 ps against 5 ps (loop and loop_spread benches, tree of
36e34c5, schematic; failure note "dco-ring-20nm"). The mux bench at tt reads a 0.346 ps rotation step with no
edge or enable errors, and the model bench at tt fits a 1.211 MHz fine LSB and a 68.8 MHz coarse step in band 42
and locks at 29.1 us.

## CPU

The bench takes 5 to 7 CPU minutes a corner on the 20 nm ring, against a budget of 5 (failure note "over its CPU
budget"). The figures are user and system time of the whole `signoff sim` run, on a machine shared with other
runs.

| corner | whole bench | cpu_s printed |
|---|---|---|
| tt | 320 s | 317 s |
| ss | 392 s | 390 s |
| ff | 387 s | 384 s, two sweep runs again at 1.5 ps |

## Steps at ff

At ff two of the four sweep runs stop with "timestep too small" at 2.5 ps and pass at 1.5 ps, on the 50 nm ring
and on the 20 nm ring alike. The core deck ran at 2.5 ps at ff on both.
