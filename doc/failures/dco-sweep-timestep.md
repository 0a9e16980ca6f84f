# dco bench: sweep stopped at a 5 ps step

With the new fine bank the band sweep stopped at tt with "timestep too small" at node vdd and a singular matrix at
a ring device's thermal node, 0.32 ns after the fine code went from 0 to 127 in band 0. The same run passed that
point at a 2.5 ps step. trtol = 1 also passed at 5 ps, but cost 7 CPU seconds per simulated nanosecond against
5.8 at 2.5 ps. A 5 ps step without it had saved only a fifth of the time, because the edges already hold the step
near 2.5 ps for much of each cycle.

The sweep now runs at 2.5 ps, the loop deck's own step.
