# Closed-loop benches

The `loop` and `loop_spread` benches close the loop with every analog block as transistors and the logic's own
RTL running through d_cosim and Verilator. `loop_spread` runs the same loop and enters hold at full depth
(CTRL.hold) two reference cycles after it closes, so rotation starts inside the transistor run.

A direct run from a phase error through the model's 32-edge lock window would take over 50 CPU minutes a
corner, so both benches use the two-run form of the specification. The model settles the loop, and a short run
on transistors alone starts in lock from the model's settled code with the divider 10 ps ahead. The model is
then replayed with the transistor run's own register writes, reference and codes, and the two are compared.

## Sequence

1. **Fit.** The DCO bench's `measure_codes` measures bands 8, 24, 40 and 56 at fine 64 in the core, and the
   band that holds 4.000 GHz is interpolated on the period, which the switched capacitors make close to linear
   in the band. `measure_fine_law` then gives the frequency at fine 0 and the weight of each fine bit in that
   band. If 4.000 GHz lies within 12 codes of either end of the fine range, the band is moved by the local
   coarse step and the law is measured again.
2. **Settling run (model).** `hubrotor.model.run_model` warm-starts the behavioural loop from a 10 ps phase
   error, locks it and reads the settled integrator back through the register port.
3. **Phase run (transistors).** The transistor deck runs open-loop at the settled code until just past the
   divider's first edge, and then holds four whole fine codes for seven fast edges each, from two below the
   settled code's whole part to one above it, and in `loop_spread` four more around the hold code. It gives
   the delay of the reference driver, the time of the divider's first edge and the frequency of each held
   code. The locked run's preset is interpolated between the held codes (start_error_ppm), because the fine
   law is summed from single bits and at the model's code that sum missed the transistors by 290 to 680 ppm.
   The divider's first edge is scaled from the enable to the preset's frequency.
4. **Locked run (transistors).** The deck runs again with the same writes. The reference edge on which the
   loop closes is placed so that it reaches the core 10 ps after the divider's first edge (in phase in
   `loop_spread`), and from there the reference runs at 4 ns for the window. In `loop` a monitor window of 8
   cycles is started seven edges before the loop closes and read back at the end of the window.
5. **Replay (model).** The model deck runs with the same register values, gains and preset, and its fit
   moved to the phase run's frequency. A short model run to its own divider edges places its closing edge so
   that it starts with the transistors' measured phase error, because the model's start-up and block delays
   differ from the transistors' by tens of picoseconds, and its divider first rises one mux cycle after its
   release instead of eight. The replay is described under Model edges.

The register writes, the DCO's start and the divider's release run on a fast reference (0.2 ns while writing,
0.4 ns from the enable on). The loop is open and the detector is not read until the closing edge, and the
fast reference saves about 6 ns of simulation in each transistor run.

| cycle | `loop` | `loop_spread` |
|---|---|---|
| closing edge − 7 | CTRL = dco_en, mon_go (MON_WIN = 8) | |
| closing edge | CTRL = dco_en, loop_en, ff_en | the same |
| closing edge + 2 | | CTRL adds spread_en, hold, rot_unlocked |
| window | 12 reference cycles | 11 reference cycles |
| end of the run | end of the window | closing edge + 18, for 160 clk_out periods after hold entry |

## Gains

Both runs keep the acquisition gear for good (ACQ_CYCLES = 0xFFFF), and KP and KI get the same values, so the
run does not depend on when the gear would change. The gains are scaled by the fine LSB of the held codes.

| bench | Kp a decision | Ki a decision | start |
|---|---|---|---|
| `loop` | 2 MHz | 100 kHz | divider 10 ps ahead |
| `loop_spread` | 1 MHz | 12.5 kHz | in phase |

Spread off, a 10 ps phase error must be corrected inside the window and the bang-bang limit cycle must show, and
at 2 MHz the divider moves about 2 ps a cycle. At full depth the rotation residue sets most decisions, so
`loop_spread` starts in phase at half the gain. Its FF_GAIN is set so that the feed-forward step brings the
preset down to the held code that gives 3.980 GHz.

## Lock on transistors

`hubrotor.measure.loop_lock` judges the window from the closing edge to its last edge. Locked needs all of:

- the DCO edge count over the window within ±1 of 16 per cycle, less a tenth for every rotation request;
- 16 mux cycles in every divided period;
- the phase error within ±40 ps at every edge;
- at least two decision reversals, because an open loop at a constant frequency gives at most one;
- every phase error of the last four edges within ±5 ps, net of the rotation residue in `loop_spread`;
- every fine code equal to a bit-true replay of the PI filter from its state at the closing edge, with the
  preset, the gains, the decisions the logic took and the dither's residue. The RTL does not show that residue
  on the register port, so it is rebuilt from the last FINE_PRESET write and the open-loop codes after it.

The detector retimes its decision on ref delayed by about 0.85 ns, and the PI filter takes it on the falling edge,
so the code set after the decision on edge n first moves the phase error on edge n + 1. The filter's stage
registers see the loop close on the falling edge after the closing edge, which still loads the preset, so the
decision on the closing edge is not taken and the rule starts from the next edge. The filter takes the mean of
the last two feed-forward products, so in hold the feed-forward arrives as two half steps a cycle apart; the
first is placed where the fine code first lies a quarter of the step under the filter's code without it.

The bench's `locked` also needs the settling run's own lock (the model's 32-edge criterion with the 100 ppm
frequency condition). In a ten-cycle window the correction of the 10 ps step alone needs 250 ppm, so the mean
frequency error is printed beside it and not judged.

## Limit cycle and the lock rule

A bang-bang loop settles into a limit cycle, and the rule's last phase error samples it wherever the window
ends. When a decision taken on edge n changed the code on edge n + 1, it first moved the phase error seen on
edge n + 2, and at the first window gains (3 MHz and 0.15 MHz a decision, about 3 ps a cycle) the limit cycle swung
about ±7.5 ps, wider than the rule's 5 ps, so whether a run passed depended on where its window ended. The code
now changes on the falling edge after the decision, half a cycle later, and the decision first moves the error
on edge n + 1.

`python3 -m hubrotor.loop_steps` models the window step by step: the phase error at each reference edge, the
decision there against the detector's offset, the proportional and integral steps, the preset's error in ppm
and the PI filter's first-order dither to whole LSBs (1.5 MHz). It applies the rule's phase conditions (two
reversals, every error within 40 ps, every one of the last four edges within 5 ps net of the rotation residue)
with the decision reaching the code in half a cycle. Spread off it runs start errors of -8 to -12 ps, preset
errors within ±50 ppm and ten dither fractions at Kp 2 MHz and Ki 100 kHz over 12 cycles. At full depth it
starts within ±2 ps, takes ten modulator states and the residue of four rotations in five from edge 6 on,
centred on its mean, as the bench rebuilds it, at Kp 1 MHz and Ki 12.5 kHz over 11 cycles. The detector offsets
are those of the bbpd bench on the stacked chain (commit 2f224c4):

| corner | detector offset | `loop`, exact code | `loop`, dithered | `loop_spread`, dithered |
|---|---|---|---|---|
| tt | +0.61 ps | 100.0 % | 100.0 % | 100.0 % |
| ss | -0.79 ps | 100.0 % | 100.0 % | 99.6 % |
| ff | +1.52 ps | 100.0 % | 98.6 % | 98.4 % |

With a one-cycle delay, Kp 3 MHz and preset errors of ±300 ppm, the first build's window, the same model passed
84 % of windows. The margin rests on the detector's threshold in the loop. At an offset of ±1.5 ps the model
still passes 98 % or more in both benches, but at -2.5 ps, about what the loop at ss reads (Results), it passes
99.4 % spread off and only 87.4 % at full depth. The loop benches bracket that threshold from their own decisions
and print it as detector_threshold_ps.

## Model edges

The model's digital edges fall on its analog time points. adc_bridge sets an edge on the first point past its
threshold, 1 ps later, so every reference, ph0 and divider edge of the model lies up to one time step late. The
replay deck is a copy of the model deck that keeps every time point and writes the DCO's quadrature pair
(ndco#xf, ndco#yf) and the reference source. Phase k of the DCO crosses half its swing where the pair's angle
passes k tenths of a turn, so the crossings of all ten phases are interpolated from the pair. Each model edge is
then moved back onto the crossing that set it off:

- a reference edge onto the reference source's crossing of half its level, plus the bridge's 1 ps;
- a ph0 edge onto the pair's crossing of phase 0, plus 1 ps, from the DCO's enable on;
- a divider edge onto the crossing of whichever phase the mux passed, plus 1 ps and the mux and divider delays
  (8 ps each).

An edge that does not follow its crossing by that delay and at most one time step stops the bench. The replay
still runs at a 0.25 ps step, because the model's detector decides on its own edges. The file of vectors
(about 30 MB) is removed once the edges are taken. In a replay with the tt fit of 683a8f0, moving the edges
changed the model's phase errors by up to 0.12 ps, and in the replays below the model's start error matches the
transistors' to 0.01 ps.

## Phase-step agreement

A bang-bang loop answers a phase step by slewing towards zero until the error first crosses it, and then falls
into its limit cycle. Where that limit cycle stands at a given edge depends on the preset's fraction, the dither
and a fraction of a ppm, so a difference taken at every edge mostly measures the two limit cycles against each
other (the design review, M12). We compare the model with the transistors on the slew and the first crossing
alone (`hubrotor.step_measure`):

- the slew is the slope of a least-squares line through the phase errors at the edges before the first zero
  crossing, the closing edge included, and at least two edges are needed;
- the crossing is the fractional edge index at which the error first changes sign, interpolated between the two
  edges either side of it.

phase_step_error_pct is the larger of the slew difference and the crossing difference, each as a percentage of
the transistors' own value. A record that never crosses zero, crosses after fewer than two edges or slews away
from zero gives no figure. The bench then prints the reason and the row reads as not measured. The earlier
figure, the RMS difference of the phase errors at every edge over the 10 ps step, is still printed as
phase_step_rms_pct.

Nothing after the first crossing enters the figure, so shifting a record's limit cycle by half a period leaves it
unchanged, and the unit tests check this with either record shifted. In the step model (`hubrotor.loop_steps`,
Kp 2 MHz, Ki 100 kHz, half a cycle of delay, 1.46 MHz LSB) we compared a 10 ps step at dither fraction 0 and
0 ppm with ten dither fractions at -50, 0 and +50 ppm:

| figure | median | 90th percentile | largest |
|---|---|---|---|
| phase_step_error_pct | 7.3 % | 12.5 % | 15.8 % |
| phase_step_rms_pct | 14.0 % | 17.5 % | |

What remains is the dither's own spread of the slew and the crossing. At 2 MHz the 10 ps step crosses zero after
about 4.6 edges, so the slew rests on five edges and the bench keeps the 10 ps start error of the lock rule. At
the earlier 3 MHz it crossed after 3.3 edges, where a step of 20 ps or more would have been needed.

The figures below come from `loop` runs (`signoff sim signoff/hubrotor.toml loop --corner C`, schematic). The
runs of 683a8f0, at the earlier gains of 3 MHz and 150 kHz, are shown with their model replay as recorded (edges
on the 0.25 ps grid) and made again from the same fit, preset and start error with interpolated edges. The run
of d79c824 (this bench at 2 MHz and 100 kHz) printed the interpolated row, and its replay deck was run again
from its own folder for the grid row. The runs of 67bf349 have the same gains and transistor deck, and their
replay is on the grid, and the figures were taken from their records afterwards. The runs at ff stopped in the
phase run and gave no record.

| run | model edges | slew, transistors / model (ps an edge) | crossing, transistors / model (edge) | phase_step_error_pct | phase_step_rms_pct |
|---|---|---|---|---|---|
| loop tt, 683a8f0 | grid | 2.43 / 2.10 | 4.18 / 4.57 | 13.6 | 31.2 |
| loop tt, 683a8f0 | interpolated | 2.43 / 2.13 | 4.18 / 4.55 | 12.6 | 31.1 |
| loop ss, 683a8f0 | grid | 2.40 / 1.99 | 3.78 / 4.75 | 25.7 | 27.7 |
| loop ss, 683a8f0 | interpolated | 2.40 / 1.97 | 3.78 / 4.73 | 25.2 | 27.8 |
| loop tt, d79c824 | grid | 1.86 / 1.74 | 6.16 / 6.48 | 6.3 | 9.8 |
| loop tt, d79c824 | interpolated | 1.86 / 1.74 | 6.16 / 6.46 | 6.4 | 10.0 |
| loop tt, 67bf349 | grid | 1.86 / 1.72 | 6.16 / 6.48 | 7.2 | 10.4 |
| loop ss, 67bf349 | grid | 1.66 (edges 0 to 6) / 1.74 | none / 6.44 | not measured | 30.1 |

At 3 MHz the model slewed 13 % slower than the transistors at tt and 18 % slower at ss. At ss the model's first
correction moved the error by 0.8 ps where the transistors moved it by 2.6 ps, and the model crossed zero about an
edge later. The new figure reads that difference, which the RMS figure mixed with the limit cycles. At 2 MHz the
tt run slews for six edges and the model is 6 % slower. Shifting either tt record by two or three edges after
its first crossing leaves phase_step_error_pct as it is, and moves phase_step_rms_pct by 5 to 9.5 points.

The transistor runs at tt of d79c824 and 67bf349 are the same to the last digit, and their grid replays differ by
the model's start, 0.13 ps off the transistors' in 67bf349. At ss the transistors' error of 67bf349 never crossed
zero. It slewed from -11.0 ps to -1.8 ps by edge 6 and then stayed between -3.9 and -1.1 ps, because the detector
there calls the divider late once it leads by less than 2.2 to 3.0 ps in the loop, against an offset of -0.8 ps
on the bbpd bench. A bang-bang loop's zero is its detector's threshold, so the bench now reads the slew and the
crossing against that threshold, bracketed by the run's own decisions (every error taken as div leading lies
under it and every other over it), and the model, whose detector is ideal, starts as far from its own zero as
the transistors from theirs. The threshold is printed, so the offset is not hidden, and it stands in
signoff/pending (bbpd-loop-threshold).

| run | detector threshold in the loop | slew, transistors / model (ps an edge) | crossing, transistors / model (edge) | phase_step_error_pct |
|---|---|---|---|---|
| loop tt, 1cc2fdf | -0.23 ± 0.36 ps | 1.85 / 1.74 | 6.13 / 6.40 | 6.2 |
| loop ss, 1cc2fdf | -2.57 ± 0.43 ps | 1.35 / 1.65 | 5.74 / 5.26 | 23.0 |
| loop ff, 1cc2fdf | +0.61 ± 0.56 ps | 1.82 / 1.82 | 6.40 / 6.39 | 0.2 |

At ss the fine LSB is 2.41 MHz, above the 2 MHz proportional step, so every edge moves the code by a whole LSB
one way or the other. The model's dither residue at closing is not the transistors' (the codes part on the
second cycle: 48 against 49), and over the five edges of the slew that quantisation alone moves the slope by
about a fifth.

That was not the cause. With the model closed on the transistors' residue (it waits idle edges before its enable
until it has summed the same count of the preset's fraction, and the bench checks the residue its codes show) the
codes of the two runs are equal at every edge and the ss figure still read 22.5 %. The difference was the first,
open-loop cycle: the transistor DCO ran up to 210 ppm fast for tens of nanoseconds after en at ss, because coarse
plates that open while the ring is held are left about 0.3 V off their running level
(doc/failures/dco-settling-after-enable.md). With slvt coarse switches the ring settles within about 10 ns:

| run | detector threshold in the loop | slew, transistors / model (ps an edge) | crossing, transistors / model (edge) | phase_step_error_pct |
|---|---|---|---|---|
| loop tt, slvt switches | -0.17 ps | 2.06 / 1.77 | 5.15 / 5.92 | 14.9 |
| loop ss, slvt switches | -2.72 ps | 1.51 / 1.42 | 5.26 / 5.42 | 5.95 |
| loop ff, slvt switches | +1.22 ps | 1.88 / 1.89 | 6.47 / 6.43 | 0.70 |

## Jitter

Spread off, jitter_pp_ps is the peak-to-peak of the 160 clk_out periods from the closing edge. At full depth the
entry into hold moves the fine code by the whole feed-forward step (about 20 MHz, 1.26 ps of period) in two
halves a cycle apart, and a peak-to-peak taken through the entry mostly measures that step. In `loop_spread` the
160 periods start a quarter cycle after the falling edge that applies the second half, and the run goes on to
the closing edge + 18 for them. The step is printed on its own as hold_entry_step_ps, the mean clk_out period
over three quarters of a cycle from the start of the jitter less the mean over the same span of the cycle before
the first half. It includes the PI filter's own moves over those two cycles.

The run of d79c824 (`signoff sim signoff/hubrotor.toml loop_spread --corner tt`, schematic) is this bench, and
its 160 periods start 27 ns after the closing edge. The runs of 683a8f0 and 67bf349 ended with the window, so
they hold only 67 periods after entry. In all five the first half came on the falling edge after window edge 5,
three cycles after the hold write.

| run | hold_entry_step_ps | peak-to-peak after entry | peak-to-peak of 160 periods from the closing edge | window locked |
|---|---|---|---|---|
| loop_spread tt, 683a8f0 | 0.89 | 0.54 ps (67 periods) | | no |
| loop_spread ss, 683a8f0 | 1.29 | 0.54 ps (67 periods) | | no |
| loop_spread tt, 67bf349 | 1.06 | 0.23 ps (67 periods) | 1.44 ps | yes |
| loop_spread ss, 67bf349 | 1.44 | 0.21 ps (67 periods) | 1.62 ps | yes |
| loop_spread tt, d79c824 | 1.06 | 0.24 ps (160 periods) | | yes |

At 683a8f0 the filter moved the code 4.5 LSB up at tt over the two cycles of the step. The figures of 67bf349 were
taken from its records with this bench's functions.

## Figures

| figure | run | meaning |
|---|---|---|
| locked | all | settling run locked and `transistor_locked` |
| transistor_locked, lock_* | locked run | `loop_lock` and each of its checks |
| phase_error_first_ps, phase_error_last_ps, phase_error_max_ps | locked run | divider edge less reference edge at the core |
| frequency_error_ppm | locked run | mean DCO frequency over the window against 4.000 GHz (3.980 GHz in `loop_spread`) |
| preset_error_ppm | phase run | DCO frequency at the preset, before the loop closes, against 4.000 GHz |
| jitter_pp_ps, jitter_cycles, jitter_start_ns | locked run | peak-to-peak of 160 clk_out periods from the closing edge, or from hold entry in `loop_spread`, printed only when the run locked |
| hold_entry_step_ps | locked run (`loop_spread`) | clk_out period after hold entry less the period before it |
| monitor_error_counts | locked run (`loop`) | the monitor's count against the DCO edges at the counter's input over its synchronised enable |
| power_mw | locked run | supply power of the analog blocks over the window; the logic is RTL |
| phase_step_error_pct | locked run and replay (`loop`) | larger of the slew and first-crossing differences, as a percentage of the transistors' |
| phase_step_slew_error_pct, phase_step_crossing_error_pct | locked run and replay (`loop`) | the two differences |
| slew_ps_per_edge, crossing_edge, model_slew_ps_per_edge, model_crossing_edge | locked run and replay (`loop`) | the two responses |
| phase_step_rms_pct | locked run and replay (`loop`) | RMS of the model's less the transistors' phase error at each edge, over the 10 ps step |
| frequency_step_error_pct | locked run and replay (`loop_spread`) | RMS of the model's less the transistors' DCO frequency over each reference cycle after rotation starts, over the 20 MHz step |
| cpu_fit_s, cpu_model_s, cpu_phase_s, cpu_locked_s, cpu_replay_s | | CPU seconds of each stage |

Jitter is the deterministic jitter of a noiseless run at 100 points a DCO cycle, not random jitter.

## Results

The figures below come from `signoff sim signoff/hubrotor.toml BENCH --corner C` runs of the tree of commit
1cc2fdf on the schematic (transistor cells, no extraction) with the logic's RTL, and from the model for the
settling run and the replay. Jitter is the deterministic jitter of a noiseless run.

| figure | loop tt | loop ss | loop ff | loop_spread tt | loop_spread ss | loop_spread ff |
|---|---|---|---|---|---|---|
| locked | 1 | 1 | 1 | 1 | 1 | 1 |
| start_error_ppm (hold code in loop_spread) | -0.12 | -1.12 | +0.29 | -0.02 | +0.29 | -1.39 |
| first_cycle_error_ppm | +70 | +324 | -14 | +58 | +335 | -17 |
| reversals | 2 | 3 | 2 | 3 | 4 | 5 |
| phase error, first / largest (ps) | -10.7 / 11.1 | -11.0 / 12.6 | -10.5 / 10.5 | -0.8 / 12.4 | -0.9 / 14.5 | -0.5 / 10.7 |
| largest of the last four edges, net of the residue (ps) | 1.65 | -3.84 | 2.39 | -3.44 | -4.45 | 0.88 |
| DCO edges over the window (expected) | 192 (192) | 192 (192) | 192 (192) | 176 (175.5) | 176 (175.5) | 175 (175.5) |
| jitter_pp_ps (160 periods) | 0.37 | 0.38 | 0.27 | 0.29 | 0.21 | 0.20 |
| hold_entry_step_ps | | | | 1.24 | 1.44 | 1.23 |
| monitor_error_counts | 0 (72 edges) | 0 (71 edges) | 0 (72 edges) | | | |
| power_mw | 1.91 | 1.19 | 3.04 | 1.91 | 1.20 | 3.04 |
| phase_step_error_pct | 6.2 | 23.0 | 0.2 | | | |
| frequency_step_error_pct | | | | 1.6 | 10.0 | 0.9 |
| runs made at trtol 1 | 2 | 0 | 2 | 2 | 0 | 2 |

The first cycle's open-loop error is the preset's whole code during that cycle, so it lies within one LSB of
the start error (1.39 MHz, 347 ppm at tt; 2.41 MHz, 603 ppm at ss). With every wire load doubled (`--at wfac=2`,
same tree) the spread-off window missed at tt (last four edges to -5.71 ps, threshold in the loop -4.19 ps) and
at ss (-9.36 ps, threshold -7.78 ps) and locked at ff (-3.92 ps, threshold -1.67 ps); at full depth it locked at tt (-4.97 ps) and
ss (-4.42 ps) and ff (-2.54 ps). The loop then settles on the detector's own offset (signoff/pending, wireload-loop).

## CPU time

From the same runs, all six at once beside the wire-load runs, so they are upper figures (doc/cpu_time.md).

| stage | loop tt | loop ss | loop ff | loop_spread tt | loop_spread ss | loop_spread ff |
|---|---|---|---|---|---|---|
| fit (bands and the fine law, in the core) | 149 s | 87 s | 145 s | 143 s | 91 s | 147 s |
| model settling run | 18 s | 19 s | 17 s | 18 s | 18 s | 18 s |
| phase run with the held codes | 271 s | 166 s | 319 s | 422 s | 271 s | 547 s |
| locked run | 820 s | 497 s | 965 s | 1110 s | 733 s | 1403 s |
| replay | 6 s | 6 s | 6 s | 10 s | 9 s | 9 s |
| total | 1264 s | 775 s | 1453 s | 1703 s | 1122 s | 2124 s |

At tt and ff the fit's band scan stops at node vdd and runs again at 1.5 ps, and the phase and locked runs then go
to trtol 1 at once.

## Simulator settings

Every transistor run uses trap with a 2.5 ps maximum step and `.option klu reltol=1e-4` at the default vntol,
as the DCO fit does, so the DCO's frequency error from the integration method is the same in the fit and in the
loop. ngspice lowers trtol from 7 to 1 in a deck with XSPICE devices, and the DCO deck has none, so the bench sets
xtrtol to 7 in the loop deck's .spiceinit. At trtol 1 the same locked deck ran the DCO 530 ppm faster and took
258 CPU s for 16 ns against 208 s at tt (283 against 231 s at ss). At ff the deck stops with "timestep too small"
near the DCO's start at any xtrtol from 2 to 7, until the output buffer's mirror stage got its load
(doc/failures/loop-ff-trtol7-stop.md). A phase run that stops so is made again at trtol 1, and the locked run then
starts at trtol 1 (`runs_retried` counts both). A 5 ps step read the DCO about 0.3 % slow. Only the nodes that are measured are saved.
