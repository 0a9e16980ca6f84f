# CPU time of the benches

Each figure is the CPU time of one bench at one corner, as the bench prints it (`cpu_s`, the user and system
time of its ngspice and Verilator children), from the CI run of commit b5d3c5b: `.ci/run` in a fresh clone with
an empty HOME and a copy of the locked files beside it, on this machine (8 cores, every ngspice run on one
thread). In CI signoff runs eight benches at once, so these figures are 10 to 40 % above those of the same
bench run alone.

| bench | tt | ss | ff | notes |
|---|---|---|---|---|
| dco | 759 s | 914 s | 1001 s | band table on the light sweep deck, codes and fine law in the core, three start-ups |
| mux | 707 s | 717 s | 805 s | ten rotations at full depth in one run, codes from the core (46 s at tt) |
| loop | 1698 s | 1501 s | 2141 s | fit 200 to 361 s, model 40 s, phase run 149 to 232 s, locked run 991 to 1500 s, replay 8 s |
| loop_spread | 1734 s | 1551 s | 2184 s | the same stages; locked run 1024 to 1559 s |
| mismatch | 392 s | 365 s | 594 s | codes 50 s, nominal start 26 s, 30 seeds 317 s at tt |
| model | 1210 s | stopped in its fit (897 s alone after the fix) | 1338 s | DCO fit, noise budget, cold start and two profile periods |
| bbpd, moncount, outbuf | about 190 s | about 200 s | about 200 s | these benches print no CPU figure; the numbers are from their own runs with `/usr/bin/time` (doc/blocks.md) |
| logic | 4 s | | | Verilator loop bench and Icarus reset test, no corner |

## Whole CI

The CI run of commit b5d3c5b took 54 minutes of wall time (3247 s, build and unit tests included). The benches'
own figures above add up to about 340 CPU minutes, with the model bench at ss counted at the 300 s it ran before
it stopped. That is under the first loop's 422 to 472 minutes, although two benches (mismatch and model) are
new, and it is still over the 200-minute budget, so a 2-core machine would need about three hours. The item
stands in `signoff/pending` as `ci-cost`.

The saving came from the mux bench (ten rotations in one run instead of 100 in four parts: 5000 to 6500 s a
corner before, 700 to 800 s now), from default vntol and from saving only the measured nodes. What costs most
now:

- The transistor loop runs. The ten-cycle window alone is about 1000 to 1500 s a corner at about 21 CPU s per
  simulated ns, and each loop bench still makes a separate phase run (150 to 230 s) because the fine law summed
  from single bits misses the running core by 360 to 720 ppm.
- The DCO bench, whose codes and fine law are measured in the whole core (16 to 18 CPU s per simulated ns).
- The model bench's cold start (28 to 38 us of model time) ahead of the two profile periods.

The longest single bench at one corner is loop_spread at ff (2184 s, 36 minutes), over the 25-minute aim, and
it sets the end of the CI run on 8 cores.

## Sharing the machine in CI

signoff runs eight benches at a time in the order of the rows. Every bench now runs a single ngspice process at a
time, so no bench needs a lower priority. The loop benches are single-thread chains (fit, model, phase run,
locked run, replay). signoff/hubrotor.toml gives mux 60 minutes and loop and loop_spread 110 minutes each, which
a bench reaches only if the whole run is near the 120-minute CI limit.
