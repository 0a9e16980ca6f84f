# Mux bench: CPU time over its budget

The mux bench must stay under six CPU minutes a corner. It now runs ten rotations in one run from reset, saves
only mux_out and div, and leaves vntol at its default. It took 508 s at tt, 544 s at ss and 584 s at ff
(schematic), against 5000 to 6500 s for the 100 rotations before, so it is still 40 to 60 % over.

The run cannot be made much shorter. Ten rotations at density 0.8 need twelve divided periods, the first request
is made one period earlier, and the divider's first edge comes half a period after reset, so the run covers 13.5
divided periods and the ring's start, about 57 ns. At a 3 ps step that is about 18 900 time points with about
four Newton iterations each, and every iteration evaluates every transistor of the deck.

| part of the deck | transistors | CPU per simulated ns, tt |
|---|---|---|
| dco with its code drivers and the phase loads | 207 | 3.3 s |
| phase_mux and div16 | 399 | 5.7 s |

These were measured on 6 ns of the deck before the synchroniser change. Saving two nodes rather than every node
cut the CPU time by 4 %, and neither vntol = 1e-5 nor abstol = 1e-9 reduced the iterations. Since the code runs
moved into the core, they add about 40 s a corner. The budget would need the mux and divider at about half their
size, or a step of 4 ps or more, which stopped at ff.
