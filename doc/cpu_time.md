# CPU time of the benches

Each figure is the CPU time of one bench at one corner, from `signoff sim signoff/hubrotor.toml BENCH --corner
C` on this machine (8 cores, every ngspice run on one thread), unless the row says otherwise. Runs made while
other benches shared the machine take longer.

| bench | tt | ss | ff | notes |
|---|---|---|---|---|
| dco | 287 s | 318 s | 388 s | every band at fine 0 and 127, start-up runs |
| mux | 5647 s (1519 s wall) | 5009 s (1316 s wall) | 6466 s (1728 s wall, with other runs) | four parallel parts of 25 or more rotations, 3 ps step |
| loop | 1953 s | 1660 s | not run alone | band and line 87 s, model 48 s, phase run 339 s, locked run 1479 s at tt (run before the phase run was lengthened by 3 ns) |
| loop_spread | not run alone | not run alone | not run alone | as loop with one more closed-loop cycle; the CI run gives its times |
| bbpd | 68 s | | | four ngspice runs, plain ngspice with a hand-made corner header |
| outbuf | 7 s | | | |
| moncount | 143 s | | | plain ngspice with a hand-made corner header |
| logic | about 1 s | | | Icarus reset test, no corner |

## Budget

The loop bench passes 30 minutes a corner even in the two-run form: 1953 CPU seconds (32.6 minutes) at tt, of
which the transistor runs are 1818 s. The locked run simulates about 55 ns with the DCO running, and the phase
run about 10 ns.

The closed loop on transistors costs about 25 CPU seconds per simulated nanosecond with the DCO running
(682 transistors in the analog top, a 2.5 ps maximum step, 4.3 Newton iterations a point), against the plan's
13 ms a point. The loop benches use the two-run form for that reason (doc/loop_bench.md), and a direct run
from a phase error through a 32-edge lock window would take over 50 minutes a corner.

All benches at three corners come to about 500 CPU minutes, so CI needs well over an hour on 8 cores, over the
45-minute aim and under the 120-minute limit. The mux bench starts four ngspice runs of its own, so a CI run
has more ngspice processes than cores for most of its length, and the mux, loop and loop_spread benches allow
90 minutes each. The mux bench alone is about 95 CPU minutes a corner, because
100 rotations at density 0.8 need 125 divided periods on a 400-transistor netlist.
