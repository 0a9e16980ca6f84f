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
       ends at A = 0, and hold mode applies A_max and its feed-forward in the same cycle.
     - ``loop_spread`` (hold mode at full depth, transistors). The model over two profile periods and the logic
       bench cases are pending.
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
     - ``loop`` and ``loop_spread`` bench times in ``doc/cpu_time.md``. The agreement rows are pending.
   * - R5
     - A fine range of 1.45 coarse steps leaves 31 % overlap and lets band hops chatter. A coarse step measured
       over 64-cycle windows is off by up to 5.6 LSB.
     - high
     - Fine range of at least 1.7 steps from (0.8 R - 1) step >= spread + 2 Kp + reload error, hops decided net
       of the feed-forward, coarse step measured closed-loop, fine gain over 1024-cycle windows.
     - ``dco`` bench prints R near 4 GHz. Band hop and calibration cases in the logic bench are pending.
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
     - ``moncount`` check deck. The hot-crossing retention run is pending.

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
     - Pending with the lock detector; the logic bench gets cases with DCO noise and with the profile passing
       A = 0.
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
     - ``div_rst_n`` in the logic's own tests. The disable, wait and re-enable case on transistors is pending.
   * - S4
     - A frequency step compared 128 reference cycles after it needs about 39 minutes on transistors, and the
       two-run fallback would compare the model with a fitted copy of itself.
     - medium
     - The transistor side of each agreement figure comes from an all-transistor run, compared within about 24
       cycles, with gains raised equally in the model and the transistors for that step.
     - Pending with ``agree_frequency_step``.
   * - S5
     - The spacing figure took sigma of an absolute value, which reads about 13 % low and lets 3.4 ps pass as
       2.95 ps.
     - medium
     - The mean and sigma are taken of the signed error of each pair, and the figure is abs(mean) + 3 sigma of
       the worst pair.
     - ``hubrotor.measure.spacing_error_3sigma`` and its test with a known zero-mean distribution.
