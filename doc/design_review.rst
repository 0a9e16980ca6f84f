Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the requirements
and the plan. They worked concrete cases by hand and by arithmetic; no circuit was simulated for the review. A
second reading of the plan and the specification added the cases S1 to S5. Each row names the failing case, how
serious it is, the fix (or why there is none), and the test or run that covers it. "Pending" means the covering
part is not built yet and the case stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Starting rotation at full depth is a 5000 ppm frequency step. The divider gains 20 ps a cycle and the
       integrator needs about 14 LSB of one-sided decisions, so lock is lost. The triangle's slope also asks for
       more integral gain than a damped 2 MHz loop has.
     - high
     - The profile is fed forward into the fine code, scaled by the measured fine gain. The profile starts and
       ends at A = 0. In hold mode the modulator restarts at half its modulus and takes A_max on the next edge,
       and the feed-forward follows an edge later, in the divided period that the first rotation shortens.
     - ``loop_spread`` (hold mode at full depth, transistors), the model bench over two profile periods and the
       logic bench's cases of hold entry and exit and of the profile passing A = 0, and the Icarus hold-entry
       test of both edges. ``loop_spread`` locked at tt, ss and ff in the CI run of commit e70b5d4.
   * - R2
     - The coarse range misses 4.2 GHz at ss by the plan's own drift figures.
     - high
     - 64 coarse bands over about 2.5 to 7.0 GHz at tt, sized from dco runs at ss and ff.
     - ``dco`` bench rows ``dco_fmin`` and ``dco_fmax`` at every corner. Crossing runs pending.
   * - R3
     - The pointer budget counted from mux_out falling. With the mux delay and a kit flop the select arrives late
       and gives a short rotation or a runt.
     - high
     - Each mux input has its own enable flop clocked by its complement phase, with the next enables decoded a
       cycle ahead, in hand-drawn flops. The budget starts when the old phase falls.
     - ``mux`` bench rows ``rotation_step`` and ``rotation_edges``. The slow-cold crossing run is pending.
   * - R4
     - A PI step of 2 LSB and a 2 MHz bandwidth describe loops 12 to 30 times apart. A 60 ps start error would
       need 300 to 500 cycles, over an hour a corner on transistors.
     - high
     - Kp of about 0.2 LSB through the dither. Transistor runs start from the model's settled codes with a
       10 ps phase error.
     - ``loop`` and ``loop_spread`` bench times in ``doc/cpu_time.md`` and their agreement figures.
   * - R5
     - A fine range of 1.45 coarse steps leaves 31 % overlap and lets band hops chatter. A coarse step measured
       over 64-cycle windows is off by up to 5.6 LSB.
     - high
     - Fine range of at least 1.7 steps from (0.8 R - 1) step >= spread + 2 Kp + reload error, hops decided net
       of the feed-forward, coarse step measured closed-loop, fine gain over 1024-cycle windows.
     - ``dco`` bench row ``dco_fine_range``; the logic bench's cases of a target midway between bands, a forced
       band hop with spread on and calibration at three corners.
   * - R6
     - With kit flops and 2 MHz gains the loop benches reach about 40 minutes a corner, and the mismatch bench was
       not budgeted.
     - high
     - Hand-drawn flops, short runs from settled codes, a loop bench fits only the locked band, mismatch seeds
       start from ``.ic``, and loop benches allow 40 minutes.
     - CPU time of every bench in ``doc/cpu_time.md``.
   * - R7
     - A stopped TSPC counter node was claimed to lose 0.3 V in under a nanosecond at ss and 100 C. The kit's
       leakage gives about 270 ns. Not a fault.
     - none
     - The count is read within 16 reference cycles of the stop and cleared before each window.
     - ``moncount`` rows ``moncount_retention`` and ``moncount_droop`` at tt, ss and ff.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - Ordinary DCO noise at ss (0.63 ps rms a reference cycle against a 0.18 ps correction) gives a run of 32 equal
       decisions every few microseconds, so a loss-of-lock rule of 32 equal decisions would recalibrate a
       working clock. A rotation near A = 0 also gives long one-sided runs.
     - high
     - Loss of lock is to be flagged from the monitor's frequency error or a run of about 1000 equal decisions,
       never from 32.
     - The lock detector in the logic; the logic bench's cases of DCO noise over 20,000 cycles with no false
       loss of lock and of the profile passing A = 0, and a planted fault with the 32-decision rule.
   * - S2
     - At ff the coarse step near 4 GHz is smaller in time but about 44 MHz wide, and R = 1.7 leaves only
       16 MHz for a 20 MHz spread, so the band can chatter twice a profile period.
     - high
     - The fine range is sized from the inequality with the smallest coarse step near 4 GHz over all corners.
     - ``dco`` bench prints ``fine_range_steps`` at every corner.
   * - S3
     - Clearing the DCO enable by register stops the mux's dynamic flops, which lose the pointer within a
       microsecond. On re-enable no phase (or two) may be selected and lock never returns.
     - high
     - The logic holds phase_mux and div16 in reset (``div_rst_n``) while the DCO is disabled, and releases them
       four reference cycles after it starts.
     - ``div_rst_n`` in the logic's own tests and the logic bench's case of a disable and re-enable with the
       pointer corrupted. The same case on transistors is pending.
   * - S4
     - A frequency step compared 128 reference cycles after it needs about 39 minutes on transistors, and the
       two-run fallback would compare the model with a fitted copy of itself.
     - medium
     - The transistor side of each agreement figure comes from an all-transistor run, compared within about 24
       cycles, with gains raised equally in the model and the transistors for that step.
     - The agreement figures compare the ten-cycle transistor run with a model replay of the same writes,
       reference and codes, with the acquisition gains in both. The mux model takes rot with the cell's latency
       of one divided period.
   * - S5
     - The spacing figure took sigma of an absolute value, which reads about 13 % low and lets 3.4 ps pass as
       2.95 ps.
     - medium
     - The mean and sigma are taken of the signed error of each pair, and the figure is abs(mean) + 3 sigma of
       the worst pair.
     - ``hubrotor.measure.spacing_error_3sigma`` and its test with a known zero-mean distribution.

Review of the first closed loop
-------------------------------

The first closed loop (six cells, the loop logic, the model and the two-run loop benches) was read cell by
cell, bench by bench and in the RTL, with short decks at tt, ss and ff and DCO runs at corner crossings. Each
finding was checked against the netlists, the RTL or a rerun before the plan was changed. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - The transistor half of ``loop.locked`` passed open loops. A +-40 ps window from a 10 ps phase error holds for ten
       cycles at any open-loop error from -750 to +1250 ppm, the count of 16 holds for any working divider, and
       the sign test sat inside the dither's own wander (60 made-up open-loop records passed window and count
       60 of 60, the sign test 33 of 60).
     - high
     - The transistor run uses the acquisition gains, so a 10 ps phase error is corrected visibly in the window. Lock
       needs the DCO edge count exact to +-1, every divided period 16 mux cycles, the phase error within +-40 ps,
       at least two decision reversals, the last error under 5 ps and every fine step consistent with its
       decision.
     - ``hubrotor.measure.loop_lock`` and its tests: made-up open-loop records at six frequency errors, a frozen
       DCO code, an inverted DCO, a filter moving against its decisions and a frozen logic code each give 0, a
       locked record gives 1, and four recorded transistor runs in ``tests/cases/loop``. ``loop`` and
       ``loop_spread`` at tt, ss and ff (``lock_corners`` stays pending at tt, where the last phase error is
       7.4 ps at the turn of the limit cycle).
   * - L2
     - The fine bank was non-monotonic at every corner: at tt the step at code 63 to 64 was +6.5 MHz (4.5 LSB),
       and 5.6 LSB at ss. Bits 4 and 5 used the small bits' switch, and closed plates sat 0.25 to 0.39 V above
       vss. The loop sits near code 64, so the hold step missed.
     - high
     - The top three fine bits drive seven identical unit cells through a thermometer decoder, the four LSBs are
       binary fractions of the unit with switches scaled with their capacitors, and closed plates are held at
       vss. DNL within +-0.5 LSB is a project row.
     - ``dco`` bench row ``dco_fine_dnl`` at tt, ss and ff (0.10, 0.38 and 0.24 LSB in the DCO runs recorded in
       ``doc/dco.md``).
   * - L3
     - The DCO bench loaded each phase with one inverter, lighter than the core, so the ring ran 1.09 % (tt) to
       1.45 % (ss) faster than in the loop, and a factor fitted at tt was applied at every corner.
     - medium-high
     - The DCO is characterised with the core's own phase loads at the loop's time step, with no load factor,
       and the band table near 4 GHz is measured.
     - ``measure_codes`` and ``measure_fine_law`` run the ring inside the core; the loop bench prints
       ``preset_error_ppm``.
   * - L4
     - ph0 and ph5 are not complements (47.7 to 48.4 % high), and clk_out reached 50 % only through the buffer's
       rise and fall imbalance. The buffer bench drove ideal pulses and saw neither.
     - medium
     - The buffer's input stage switches at the ph0/ph5 crossing with both halves equally strong, and duty is
       measured with the DCO driving the buffer.
     - ``outbuf`` rows ``outbuf_duty``, ``outbuf_crossing_rise`` and ``outbuf_crossing_fall`` with the DCO driving
       the buffer; ``mismatch`` duty rows.
   * - L5
     - A negative fine code came out as 127 through an unsigned part-select; in hold mode the model lost lock
       with a 1.9 ns phase error.
     - high
     - Signed fine-code arithmetic with a clamp at 0 and 127, with cases at both ends.
     - Icarus logic tests at fine codes -90, -1 and 136; the logic bench.
   * - L6
     - The model linearised the detector at half its gain, so the loop ran at about 4 MHz, and the gain defaults
       assumed a 0.9 MHz fine LSB against 0.75 to 2.56 MHz measured.
     - medium
     - Gains from sqrt(2/pi)/sigma and the measured fine LSB, an acquisition gear ahead of the tracking gains,
       and the bandwidth stated with spread off and at full depth.
     - The model bench prints the bandwidth with spread off and at full depth; the logic bench's cold starts at
       the three corners' DCO lines.
   * - L7
     - The rot synchroniser had no regeneration. At ss a rot edge 311.7 ps into the tc window left the first flop
       at 0.34 V through tc high, and a mux with no enable never recovers by itself.
     - medium
     - A regenerative stage in both synchroniser flops, rot held low until lock, and a ``div_rst_n`` pulse at the
       start of every recalibration.
     - ``mux`` rotation rows at tt, ss and ff; the synchroniser sweep at ss (``mux_sync``, run by hand, recorded in
       ``doc/phase_mux.md``); the logic bench's case of a mux left with no enable.
   * - L8
     - The bbpd and moncount benches stopped at ff with "timestep too small", and no row read their figures, so CI
       stayed silent.
     - high
     - Every block bench runs at tt, ss and ff, and its figures are rows of the project's configuration.
     - Project rows of the ``bbpd``, ``moncount`` and ``outbuf`` benches at tt, ss and ff.
   * - L9
     - The whole CI cost 422 to 472 CPU minutes, about four hours on a 2-core machine.
     - high
     - Ten rotations in the mux bench, default vntol, no separate phase run, only measured nodes saved.
     - ``doc/cpu_time.md``; the whole CI is still over 200 CPU minutes and stands in ``signoff/pending``
       (``ci-cost``).
   * - L10
     - ``startup_ns`` (ten cycles of the slowest band) is out of reach: the slowest band must stay under 3.8 GHz
       at ff and the ring's ff-to-ss ratio is 2.64, so ten cycles at ss take at least 6.6 ns.
     - plan error
     - The row stays unmet with this analysis; the start-up at the sequencer's reset code is a project row.
     - ``dco_startup`` stays pending with this analysis; ``dco_startup_reset`` is a project row (5.02 ns at ss,
       pending).
   * - L11
     - A failed cosim build left a library that make accepted, and in a path with capitals the stock shim with
       its 32-bit output fault was linked silently.
     - medium
     - Build to a temporary name, check, then rename; the patched shim sits in the working folder.
     - ``make build`` in a path with capitals (run while the fix was made) and in a fresh clone in every CI run.
   * - L12
     - The jitter rows passed on runs that the same bench reported as unlocked.
     - medium
     - Jitter is printed only from a locked run.
     - ``loop`` and ``loop_spread``; the unlocked ``loop_spread`` run at tt and the unlocked ``loop`` run at ss
       printed no jitter.

Review of the built specification
----------------------------------

The whole specification as built was read in six areas (oscillator, buffer and mismatch; mux, divider, detector
and counter; the transistor loop and its lock rule; the logic, its flow and faults; the model, noise budget,
spectrum and readout; the IP as a new user sees it), with reruns of the benches, single-line mutants of the RTL
and of the lock rule, and small step-by-step loop models. The rows below are those that the present build
answers; the others (M1 to M12, M16, M17 and N1 to N5) stay open with the loop logic, the transistor lock rule
and the documents. The varactor banks, the arbiter detector and the counter's new synchroniser (M1, M2, M5, M6,
M13's counter part, N4 and N5's bank part) are built and met their own benches, but wait outside the product:
with the one-cycle decision delay the transistor loop missed lock with them (doc/failures/dco-varactor-model-lock.md).
M11's half-cycle delay is now built with the capacitor banks and the first detector (doc/loop_bench.md), and they
are still to be run in the loop with it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - M13
     - The rotation rows cannot see two mux enables stuck on together. The counter's en synchroniser was two
       plain TSPC flops: at ss a rising en 21.588 ps after the clock edge held sync1 at 0.35 to 0.55 vdd for a
       cycle, and a falling en at -1.611 ps dipped the count clock to 0.40 vdd. The counter bench placed en only
       100 or 130 ps from a clock edge.
     - medium
     - The mux bench saves the ten enables and checks them at a quarter and three quarters of every divided
       period, and it fails unless the pointer stands alone on every input during its ten rotations. The
       counter's en through two sense-amplifier flops with SR latches, an en-sweep bench and the divider and
       counter at 8.0 GHz were built (commit c09d6b7), but the new counter moved the transistor loop at tt out of
       lock by M11's limit cycle, so they wait outside the product.
     - ``rotation_enables`` (mux bench) at tt, ss and ff. The counter's part stands in signoff/pending
       (doc/failures/moncount-enable-synchroniser.md).
   * - M14
     - Mismatch margins rested on one draw of 30 seeds, where a 3-sigma figure carries about 13 % standard error
       (seeds 31 to 60 gave 2.30 ps and 48.44 to 51.46 % at ss; at the 97.5 % bound on sigma 3.40 ps and
       47.65 %), and offsets were dealt in netlist order, so any added device re-dealt them.
     - medium
     - Each offset is a normal draw from a hash of the seed and the device's hierarchical name; 60 seeds; every
       3-sigma figure printed beside its bound from the chi-square interval of sigma; the detector's offset at
       3 sigma added as a row.
     - ``mismatch`` at tt, ss and ff (``phase_spacing``, ``duty_low``, ``duty_high``, ``bbpd_offset_mismatch``
       and the bound figures); ``tests/test_mismatch.py`` (an added device leaves every other offset unchanged,
       sigma over 20,000 names, garbled inputs fail). The spacing bound is over 3 ps at tt and ss, so 60 seeds
       do not show that row met at 97.5 % confidence (doc/mismatch.md).
   * - M15
     - The peak-reduction figure moved with its window: a Hann window over exactly two profile periods read an
       ideal 5000 ppm, 31.25 kHz triangle at 19.04 to 19.55 dB by where the record starts, against the ideal
       20.26 dB, and the unit test asked only 15 < x < 23.
     - medium
     - The periodogram of the two whole profile periods with no window, so the record is periodic and its lines
       fall on the FFT's bins, and the unspread reference is a 4.000 GHz carrier over the same grid; the 100 kHz
       band is defined once in hubrotor/spectrum.py.
     - ``tests/test_spectrum.py``: the ideal triangle reads 20.26 dB within 0.1 dB, the same within 0.05 dB
       from four starts, and hops of unequal power in both orders. ``peak_reduction`` and
       ``peak_reduction_stretch`` read the new figure in the model bench.
   * - M17 (cost)
     - The derate fault reran the whole layout (2869 CPU s) to check one SDC line, and the DCO fault reran the
       model bench at three corners (790 to 930 CPU s each).
     - medium
     - The synthesised netlist is timed at the slow and fast libraries by a short bench of its own
       (``timing``, about 30 CPU s) with its own derate row, which the derate fault reruns; the DCO fault is
       aimed at a model row at typical alone (``model_lock_typical``).
     - ``timing_derate`` and the fault entries in signoff/hubrotor.toml; the derate fault gave derate_pct = 0 in
       a patched copy.

Review of the third build and of its revision
---------------------------------------------

The third build was reviewed with reruns of the loop and mismatch benches and two independent step-by-step
models of the transistor window, and the revision of its plan with the same models. The rows below are those
that the present build answers. P3 to P9, P11, P13, P14, Q1 and Q5 stay open with the DCO banks, the symmetric
detector, the counter's synchroniser, the loop logic and the documents. Each figure names its run; all are
schematic runs (transistor cells, no extraction) with the logic's RTL, or the step model.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1, M11
     - With the decision acting a whole reference cycle late at Kp = 3 MHz the window's limit cycle swung about
       ±7.5 ps, the start frequency was off by +293 to +993 ppm, and a rule that read the last edge against
       5 ps passed 71 to 90 % of windows, so a block change that kept the loop's gains could flip lock.
     - high
     - The decision in half a cycle (detector retimed about 0.85 ns after ref rises on a chain of stacked
       20 nm gates, filter, dither, band and code on the falling edge). A settled start: the phase run holds
       whole fine codes either side of 4 GHz (and of the hold code in loop_spread) and the preset is
       interpolated between them, with ``start_error_ppm`` a row of the project (at most 50 ppm). Kp 2 MHz
       and Ki 100 kHz spread off over 12 cycles; Kp 1 MHz and Ki 12.5 kHz at full depth over 11 cycles,
       starting in phase. The step model (``python3 -m hubrotor.loop_steps``) passes 98.4 to 100 % at each
       corner's bbpd-bench offset.
     - ``loop`` and ``loop_spread`` at tt, ss and ff (signoff sim of the tree of 1cc2fdf): locked at every
       corner, start errors -1.1 to +0.3 ppm, the last four edges within 3.9 ps spread off and 4.5 ps at full
       depth. The step-model table in doc/loop_bench.md. The detector's threshold in the loop reads up to
       -2.6 ps at ss, where the model passes only 87 % at full depth, so lock by design rests on the
       symmetric detector too (signoff/pending, bbpd-loop-threshold).
   * - P2
     - The mismatch bench's detector stage held 61 detectors in one deck; with the retiming chain its cost grew
       as the square of the detectors and it stopped on the time step at ff.
     - high
     - Every seed's detector on its decision core (the chain's first stage kept as ref's load) in a deck of
       its own, with Gear steps; the nominal cell and three seeds also run whole, and the bench fails if a
       whole cell and its core differ by more than 0.2 ps.
     - ``mismatch`` at tt, ss and ff (tree of 99dfafb): 1097, 1044 and 1226 CPU s, no detector deck run again;
       ``tests/test_mismatch.py`` (the core cut, its failures, the 0.2 ps check either way).
   * - P10
     - The half-cycle paths were timed at 50 % ref duty only, with no skew, uncertainty, drive or load.
     - medium
     - clk_ref timed at exactly 40 and 60 % duty in the timing sessions, 400 ps of setup uncertainty between
       the edges in the flow, 20 ps of reference jitter, 50 ps of skew inside early's input delay of 0.45 to
       1.35 ns, kit drivers on the inputs and the driven fins as output loads; the filter registers early on
       the falling edge so that it feeds one multiplexer only.
     - ``flow`` and ``timing`` rows at both duty limits (flow of 63452bd: setup 0.185 and 0.111 ns, hold
       0.029 ns); ``bbpd_early_delay_max`` at 1300 ps; ``tests/test_constraints.py``.
   * - P12, Q2
     - The lock function's own tests were weak (reversals ≥ 1 passed all 381), and its code check accepted a
       code within one LSB of the undithered filter, which a second-order dither breaks.
     - medium
     - The code check replays the filter and its dither bit for bit from the state rebuilt at the closing edge
       and compares exactly; the phase check reads every one of the last four edges, net of the rotation
       residue rebuilt from the logic's rotations.
     - ``tests/test_measure.py``: open-loop, inverted, frozen-code and one-reversal records, a code one LSB
       off the replay and a step of the wrong sign give 0; dithered records pass; the recorded runs. The
       replay of a gain perturbation waits for the loop logic's calibration.
   * - Q3
     - At full depth the last-four rule passed 61 to 96 % of the review model's windows.
     - high
     - loop_spread starts in phase at Kp 1 MHz, the residue centred on its mean; the modulator restarts at
       half its modulus when hold lifts A from 0, so hold entry from rest adds no step.
     - Step model extended to rotation (98.4 to 100 %); the logic bench's case of hold entry from rest and
       the Icarus check; ``tests/test_modulator.py``; ``loop_spread`` at tt, ss and ff.
   * - Q4
     - The revision's items add CPU to a CI already over its budget; the DCO fault's model run simulated the
       whole cold start, and the ff loop runs stopped on the time step.
     - high
     - The model deck stops at cal_fail; the ff stop was traced to the stacks' inner nodes, which the kit's
       cards leave without capacitance, and each now carries 0.02 fF (doc/failures/loop-ff-retime-stack-step.md).
       The ff stop at trtol 7 was traced to the output buffer's unloaded mirror stage, which now carries the
       output stage's gate capacitance (doc/failures/loop-ff-trtol7-stop.md); the phase run starts at trtol 7
       at every corner.
     - The DCO fault's model run at tt, 847 against 280 CPU s; each bench's CPU in doc/cpu_time.md and the
       Whole CI line.
   * - M12
     - agree_phase_step (RMS over the 10 ps step) measured where the two limit cycles stood, and
       jitter_full_depth was mostly the hold-entry step.
     - high
     - The slew before the first crossing and the edge of that crossing, on the model's interpolated edges,
       read against the detector's own threshold bracketed by the run's decisions, with the model started as
       far from its zero; full-depth jitter over 160 periods from hold entry, with the entry step printed apart.
     - ``tests/test_step_measure.py`` (records shifted by half a limit cycle move the figure under 5 points);
       ``loop`` at tt, ss and ff on the tree of 1cc2fdf: 6.2, 23.0 and 0.2 %. The miss at ss was the DCO
       running up to 210 ppm fast for tens of nanoseconds after en, from coarse plates left off their level;
       with slvt coarse switches and the model replayed on the transistors' dither residue, 14.9, 5.95 and
       0.70 % (signoff sim of the tree with slvt coarse switches, before the output buffer's mirror load, doc/failures/loop-phase-step-ss.md).
   * - N5
     - A hop across any pair but the calibrated one reloaded a wrong step: 10 losses of lock in 24 hops.
     - high
     - Four pair steps measured at calibration, kept by carry, relearned after each hop.
     - ``logic_hop_*`` rows, logic bench.
