# Closed loop on transistors: cost of a direct run

The plan budgeted about 13 ms a time point for about 650 transistors and 250 ns of closed loop at 50 points a
DCO cycle. The analog top came to 682 transistors (phase_mux 343, dco 149, moncount 78, div16 56, bbpd 32,
outbuf 22, phase dummies 2 each) plus the kit drivers of the bench. A 10 ns run of the top at tt took 154 s of
CPU at a 2.5 ps maximum step (4166 points, 4.3 Newton iterations a point), so about 15 s a simulated ns.

At a 5 ps step the top stopped with "timestep too small" at clk_out, and the DCO bench showed that a 5 ps step
reads the ring about 0.3 % slow against 1 ps. A direct run from a 10 ps error through a 32-edge lock window
(about 200 ns with the start-up) would take over 50 minutes a corner.

The loop benches therefore use the specification's two-run form: the model settles the loop, and a short run on
transistors alone starts in lock. doc/loop_bench.md describes it.
