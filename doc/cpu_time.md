# CPU time of the benches

Each figure is the CPU time of one bench at one corner, from `signoff sim signoff/hubrotor.toml BENCH --corner
C` on this machine (8 cores, every ngspice run on one thread), unless the row says otherwise. Runs made while
other benches shared the machine take longer.

| bench | tt | ss | ff | notes |
|---|---|---|---|---|
| dco | 287 s | 318 s | 388 s | every band at fine 0 and 127, start-up runs |
| mux | 5647 s (1519 s wall) | 5009 s (1316 s wall) | not run yet | four parallel parts of 25 or more rotations, 3 ps step, `minutes = 40` |
| loop | LOOP_TT | LOOP_SS | LOOP_FF | band scan, model settling run, transistor phase and locked runs |
| loop_spread | SPREAD_TT | not run yet | not run yet | as loop, modulator held at full depth |
| bbpd | 68 s | | | four ngspice runs, plain ngspice with a hand-made corner header |
| outbuf | 7 s | | | |
| moncount | 143 s | | | plain ngspice with a hand-made corner header |
| logic | about 1 s | | | Icarus reset test, no corner |

## Budget

The closed loop on transistors costs about 25 CPU seconds per simulated nanosecond with the DCO running
(682 transistors in the analog top, a 2.5 ps maximum step, 4.3 Newton iterations a point), against the plan's
13 ms a point. The loop benches use the two-run form for that reason (doc/loop_bench.md), and a direct run
from a phase error through a 32-edge lock window would take over 50 minutes a corner.

All benches at three corners come to about 500 CPU minutes, so CI needs about an hour on 8 cores, over the
45-minute aim and under the 120-minute limit. The mux bench alone is about 95 CPU minutes a corner, because
100 rotations at density 0.8 need 125 divided periods on a 400-transistor netlist.
