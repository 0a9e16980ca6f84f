# CPU time of the benches

Each figure is the CPU time of one bench at one corner, as the bench prints it (`cpu_s`, the user and system
time of its ngspice and Verilator children), from the CI run of commit e70b5d4: `.ci/run` in a fresh clone with
an empty HOME and a copy of the locked files beside it, on this machine (8 cores, every ngspice run on one
thread). In CI signoff runs eight benches at once, and in this run one more loop_spread run shared the machine
for its first 15 minutes, so these figures are 10 to 40 % above those of the same bench run alone.

| bench | tt | ss | ff | notes |
|---|---|---|---|---|
| dco | 859 s | 1002 s | 1116 s | band table on the light sweep deck, codes and fine law in the core, three start-ups |
| mux | 775 s | 745 s | 846 s | ten rotations at full depth in one run, codes from the core |
| loop | 1506 s | 1519 s | 2471 s | fit 214 to 341 s, model 38 to 40 s, phase run 157 to 323 s, locked run (12 cycles) 986 to 1760 s, replay 8 to 12 s |
| loop_spread | 1414 s | 1436 s | 2326 s | the same stages, locked run (11 cycles) 910 to 1608 s |
| mismatch | 438 s | 413 s | 607 s | codes 50 to 221 s, nominal start 25 s, 30 seeds 338 to 359 s |
| model | 1272 s | 1284 s | 1361 s | DCO fit 442 to 715 s, noise budget 171 to 203 s, cold start and two profile periods 476 to 627 s |
| bbpd, moncount, outbuf | about 190 s | about 200 s | about 200 s | these benches print no CPU figure; the numbers are from their own runs with `/usr/bin/time` (doc/blocks.md) |
| logic | 4 s | | | Verilator loop bench and Icarus reset test, no corner |

## Whole CI

The CI run of commit e70b5d4 took 61 minutes of wall time (05:49:48 to 06:50:55, build and unit tests
included). The benches' own figures above add up to about 366 CPU minutes, against 340 for commit b5d3c5b and
the 200-minute budget, so a 2-core machine would need about three hours. The item stands in `signoff/pending` as
`ci-cost`. The longest single bench at one corner is loop at ff (2471 s, 41 minutes), over the 25-minute aim,
and it sets the end of the CI run on 8 cores.

What moved since b5d3c5b:

- The loop deck now runs at the fit's trtol of 7 (xtrtol) at tt and ss. On 16 ns of the locked deck this saved
  19 % at tt (208 against 258 s) and 18 % at ss. At ff the deck stops with "timestep too small" at any xtrtol
  from 2 to 7, so its phase run is tried at 7 and made again at 1 (about 160 s lost), and the locked run runs at
  1 from the start.
- The spread-off window grew from ten to twelve reference cycles, about 170 CPU s a run more.
- The model bench's fit took 442 to 715 s against about 310 s before. At ff its core runs stop at the 2.5 ps
  step and are made again at 1.5 ps.

What costs most:

- The transistor loop runs. A simulated nanosecond of the whole core costs about 20 CPU s at tt and ss and about 30 at
  ff, and each loop bench simulates about 55 ns in its locked run and 10 ns in its phase run.
- The DCO's fit is measured three times over in CI, once in each of loop, loop_spread and model, at 200 to
  715 s each.
- The model bench's cold start (28 to 35 us of model time) ahead of the two profile periods.
- The DCO bench, whose codes and fine law are measured in the whole core.

## Sharing the machine in CI

signoff runs eight benches at a time in the order of the rows. Every bench now runs a single ngspice process at a
time, so no bench needs a lower priority. The loop benches are single-thread chains (fit, model, phase run,
locked run, replay). signoff/hubrotor.toml gives mux 60 minutes and loop and loop_spread 110 minutes each, which
a bench reaches only if the whole run is near the 120-minute CI limit.
