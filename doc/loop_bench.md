# Closed-loop benches

The `loop` and `loop_spread` benches close the loop with every analog block as transistors and the logic's own
RTL running through d_cosim and Verilator. `loop_spread` does the same with the modulator held at full depth
(CTRL.hold), so the rotation path is in the loop.

A closed loop that settles from a phase error and is then held for a 32-edge lock window costs about 15 CPU
seconds per simulated nanosecond on this netlist (about 700 BSIM-CMG transistors, 100 points a DCO cycle), so a
direct run of 200 ns or more takes over 50 minutes a corner. The benches therefore use the two runs that the
specification allows in its place: a settling run with behavioural oscillator and dividers fitted at the corner,
and a short run on transistors alone, started in lock. Each figure names its run below.

## Sequence

1. **Band and line.** The DCO bench's `measure_codes` scans every fourth band at fine 64, then measures the
   chosen band at fine 32 and 96. The band is moved until 4.000 GHz lies at least 12 codes inside the fine
   range. The loop's phase loads (mux inputs and the balancing dummies) slow the ring by about 1.1 % against the
   DCO bench's lighter loads at tt, so the bench line is divided by that factor. This gives the line
   f = f0 + k·fine used below.
2. **Settling run (model).** `hubrotor.model.run_model` warm-starts the behavioural loop (OpenVAF DCO on the
   fitted line, behavioural mux, divider and counter, and the logic's RTL) from a 10 ps phase error, locks it
   and reads the settled integrator back through the register port. With `--spread` it then holds the
   modulator at full depth.
3. **Phase run (transistors).** The transistor deck `benches/loop.sp` is run with the loop open at the model's
   settled code until a cycle after the divider's first edge. It gives the divider's phase and the DCO's
   frequency with every block running. The preset is moved by the difference between that frequency and the
   line, which is a fraction of a fine step.
4. **Locked run (transistors).** The same deck is run again from the corrected preset, with the reference moved
   once while the loop is still open, so that the divider leads it by 10 ps at the first decision. The loop is
   then closed, with the gains in Hz scaled by the fine gain, for 11 reference edges (12 in hold), so that at
   least 160 DCO cycles lie between the first and the last.

The register writes, the DCO's start and the divider's release run on a 1 ns reference in both transistor runs.
The loop is open and the detector is not read until then, and this saves about 40 ns of simulation a run.

## Figures

| figure | run | meaning |
|---|---|---|
| locked | both | 1 when the settling run locked and, in the locked run, every reference edge had its divider edge within ±40 ps, every divided period held 16 mux cycles and the fine code moved the right way |
| settle_locked, settle_time_ns | settling (model) | lock criterion of the model and its settling time to within 5 ps |
| window_ok, phase_error_first_ps, phase_error_last_ps, phase_error_max_ps | locked (transistors) | divider edge against the reference at each closed-loop edge |
| count_ok | locked (transistors) | 16 mux_out rising edges in every divided period |
| correction_ok, fine_correction_lsb | locked (transistors) | mean fine code less the settled code (less the hold feed-forward in `loop_spread`); negative when the loop corrects the leading divider |
| frequency_error_ppm | locked (transistors) | mean DCO frequency over the closed-loop edges against 4.000 GHz (3.980 GHz in hold) |
| jitter_pp_ps, jitter_cycles | locked (transistors) | peak-to-peak of clk_out periods over the closed-loop edges, at 100 points a DCO cycle |
| power_mw | locked (transistors) | supply power of the analog blocks over the closed-loop edges; the logic is not simulated at transistor level |

The monitor window (16 reference cycles at least) does not fit in the locked run, so `monitor_error_counts`
is not printed yet and `monitor_count` stays pending. The moncount check bench counts windows of 64 and 200
edges on transistors.

## Simulator settings

The deck uses trap with a maximum step of 2.5 ps (100 points a DCO cycle) everywhere, including the fit deck, so
the DCO's frequency error from the integration method is the same in the fit and in the loop. A 5 ps step read
the DCO about 0.3 % slow, and the whole analog top stopped with "timestep too small" at clk_out. The plan's
200 points a cycle for jitter would double the run time again.
