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

## Coarse bands

The six coarse bits switch binary-weighted capacitor pairs, from 1.35 fF to 38.7 fF a plate. Each element is two
capacitors joined by one nmos switch, which sits at the virtual ground between the pair and serves both phases.
The 64 bands run from 2.2 to 6.35 GHz at tt, and adjacent bands overlap by more than half a band. The switches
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
(0.0703, 0.1082, 0.1706 and 0.279 fF). They were sized from the measured weights at tt so that the four LSBs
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

The figures below come from `signoff sim` runs of the dco bench on the schematic, one corner at a time. The band
table, start-up and overlap figures come from the sweep deck, and the fine law, DNL, 4 GHz code, phase spacing and
power from the core. Every run used the cells as committed. At ff two sweep runs and the core run were run again
at 1.5 ps.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| fmin_ghz | ≤ 3.8 | 2.206 | 1.334 | 3.522 |
| fmax_ghz | ≥ 4.2 | 6.352 | 4.752 | 7.888 |
| overlap_min_pct | ≥ 30 | 57.2 | 58.2 | 56.2 |
| overlap_min_mhz | ≥ 20 | 93.1 | 165.7 | 47.7 |
| startup_ns | ≤ 5 | 4.82 | 7.97 | 3.03 |
| startup_reset_ns | ≤ 5 | 3.20 | 5.02 | 2.17 |
| fine_dnl_lsb | ≤ 0.5 | 0.10 | 0.38 | 0.24 |
| fine_dnl_weights_lsb | | 0.07 | 0.30 | 0.24 |
| fine_dnl_boundary_lsb | | 0.10 | 0.38 | 0.22 |
| fine_range_steps | ≥ 1.7 | 2.27 | 2.39 | 2.17 |
| fine_excess_mhz | ≥ 20 | 100.2 | 187.9 | 49.7 |
| band_4g, fine_4g | | 43, 43 | 59, 49 | 13, 37 |
| fine_lsb_mhz | | 1.429 | 2.574 | 0.737 |
| sweep_offset_pct | | -0.12 | -0.16 | -0.13 |
| phase_spacing_max_ps | | 0.17 | 0.19 | 0.13 |
| core_power_mw | | 1.91 | 1.19 | 3.04 |
| runs_retried | | 0 | 0 | 3 |
| cpu_s | | 726 | 583 | 802 |

Two start-up figures miss at ss. The slowest band must stay under 3.8 GHz at ff, so at ss it runs at 1.33 GHz and
ten cycles take 7.5 ns on their own (design review, finding L10). At the reset code the ring runs at 2.13 GHz at
ss. ph0 is held high while the ring is stopped, so its first rising edge comes 0.32 ns after en, and ten periods
of 469 ps follow, which gives 5.02 ns.

The fine bank is monotonic at every corner. The DNL is set by the LSBs, which weigh less against a unit at ss
than at tt and more at ff. The boundary steps run from 0.90 to 1.07 LSB at tt, 1.19 to 1.38 at ss
and 0.78 to 0.85 at ff.
`measure_fine_law` returns the measured f at fine 0 and the seven bit weights, each bit switched alone against
code 0. Note that the bit weights of the top three bits do not add up to the unit cells they switch. Bit 4 is unit 1, bit 5 units 1 and 2,
and bit 6 units 1 to 4, while code 112 switches units 1 to 7, whose steps grow with f² across the band. A sum of
bit weights therefore reads 5.4 MHz (3.8 LSB) low at code 127 at tt. The weight law above, which adds the seven
unit cells in period, is within 0.1 MHz there.

## CPU

The bench takes 10 to 14 CPU minutes a corner, against a budget of 5 (failure note "over its CPU budget").

| corner | sweep | core | whole bench |
|---|---|---|---|
| tt | 522 s, 81 ns | 221 s, 14 ns | 726 s |
| ss | 434 s, 118 ns | 150 s, 14 ns | 583 s |
| ff | 497 s, 60 ns, two runs again at 1.5 ps | 308 s, 14 ns, again at 1.5 ps | 802 s |

## Open at ff

With the cells as committed now (the output buffer and phase dummies on slvt, and the latest phase_mux), the core
deck stops at ff with "timestep too small" at node vdd 0.3 to 0.6 ns after en, before the first code is measured,
at 2.5 ps and at 2 ps, and passes at 1.5 ps. The first DCO cell stops the same way in the same deck, so the stop
comes with the new loads, not with the fine bank. The loop deck starts the same core at 2.5 ps and may meet it.
