# dco bench: sweep stopped with "timestep too small"

With the new fine bank the band sweep stopped at tt with "timestep too small" at node vdd and a singular matrix at
a ring device's thermal node, 0.32 ns after the fine code went from 0 to 127 in band 0, at a 5 ps step. The same
run passed that point at 2.5 ps. trtol = 1 also passed at 5 ps, but cost 7 CPU seconds per simulated nanosecond
against 5.8 at 2.5 ps, and a 5 ps step without it had saved only a fifth of the time, because the edges already
hold the step near 2.5 ps for much of each cycle. The sweep now runs at 2.5 ps, the loop deck's own step.

At ff the 2.5 ps sweep then stopped the same way 0.23 ns after the carry from band 39 to band 40 (fine 127 to 0),
39 ns into the run. A short deck that started in band 39 and made the same step twice passed, so the stop depends
on the run's history. trtol = 1 cost 2.2 times the CPU at 2.5 ps. We did not find the cause.

The core deck stopped the same way at ff. With the cells of that time it stopped 5.4 ns in, 30 ps after the fine
code went from 16 to 31, and passed at 2 ps. With the output buffer and phase dummies moved to slvt it stops
0.3 to 0.6 ns after en, before any code is measured, at 2.5 ps and at 2 ps, with the first DCO cell as well as the
new one, and it passes at 1.5 ps.

The bench now runs a sweep or core run once more at a 1.5 ps step when ngspice stops with "timestep too small",
and prints `runs_retried`. Any other failure, or a second stop, fails the bench. We did not find the cause.
