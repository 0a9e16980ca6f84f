# CPU time of the benches

Each figure is the CPU time of one bench at one corner, from `signoff sim signoff/hubrotor.toml BENCH --corner
C` on this machine (8 cores, every ngspice run on one thread), unless the row says otherwise. Runs made while
other benches shared the machine take longer.

| bench | tt | ss | ff | notes |
|---|---|---|---|---|
| dco | 287 s | 318 s | 388 s | every band at fine 0 and 127, start-up runs |
| mux | 5647 s (1519 s wall) | 5009 s (1316 s wall) | 6466 s (1728 s wall, with other runs) | four parallel parts of 25 or more rotations, 3 ps step |
| loop | 1779 s | 1409 s | 2291 s | band and line 63 s, model 35 s, phase run 330 s, locked run 1351 s at tt; six loop runs shared the machine |
| loop_spread | 1893 s | 1470 s | 2361 s | as loop with one more closed-loop cycle |
| bbpd | 68 s | | | four ngspice runs, plain ngspice with a hand-made corner header |
| outbuf | 7 s | | | |
| moncount | 143 s | | | plain ngspice with a hand-made corner header |
| logic | about 1 s | | | Icarus reset test, no corner |

## Budget

The loop bench passes 30 minutes a corner even in the two-run form at ff: 2291 CPU seconds (38 minutes), of
which the transistor runs are 2134 s. At tt it takes 1779 s (30 minutes). The locked run simulates about 55 ns with the DCO running, and the phase
run about 10 ns.

The closed loop on transistors costs about 25 CPU seconds per simulated nanosecond with the DCO running
(682 transistors in the analog top, a 2.5 ps maximum step, 4.3 Newton iterations a point), against the plan's
13 ms a point. The loop benches use the two-run form for that reason (doc/loop_bench.md), and a direct run
from a phase error through a 32-edge lock window would take over 50 minutes a corner.

All benches at three corners come to 420 to 470 CPU minutes, so CI needs about an hour on 8 cores, over the
45-minute aim and under the 120-minute limit. The mux bench alone is about 85 CPU minutes a corner, because
100 rotations at density 0.8 need 125 divided periods on a 550-transistor netlist at a 3 ps step. A larger step
failed at ff (doc/failures/ci-run-limits.md).

## Sharing the machine in CI

signoff runs eight benches at a time, in the order of the rows: dco, mux, loop and loop_spread at the three
corners. The mux bench starts four ngspice runs of its own, so about 17 simulations share the 8 cores while the
long benches run. The loop benches are single-thread chains (fit, model, phase run, locked run), and the last
of them starts only when an earlier bench ends. The mux bench therefore runs its parts at nice 10, so the loop
runs get the cores first and the mux parts take what is left.

In the CI run of commit b22a1b7 (a fresh clone on this machine, 8 cores), `.ci/run` took 57 minutes of wall time
and 422 CPU minutes, of which the specification stage took 56 minutes. The benches used these CPU seconds:

| bench | tt | ss | ff |
|---|---|---|---|
| dco | 322 | 365 | 434 |
| mux (four parts) | 4848 | 4631 | 5095 |
| loop (fit, model, phase run, locked run) | 72, 46, 340, 1083 | 64, 41, 277, 863 | 120, 35, 329, 1410 |
| loop_spread (same stages) | 59, 58, 286, 1187 | 42, 48, 234, 913 | 88, 46, 331, 1644 |

loop_spread at ff started last, once the loop bench at tt had ended, and it finished last, 30 minutes later.
The mux parts at nice 10 took about 52 minutes of wall time. A second CI run, of commit 242f490, took 63 minutes
and 472 CPU minutes. There loop_spread at ff started earlier, and the mux parts finished last.

No bench sets a wall-clock limit of its own. signoff/hubrotor.toml gives mux, loop and loop_spread 110 minutes
each, which a bench reaches only if the whole run is near the 120-minute limit.
