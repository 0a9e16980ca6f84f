# CPU time of the benches

Each figure is the CPU time of one bench at one corner, as the bench prints it (`cpu_s`, the user and system
time of its ngspice and Verilator children), from the CI run of commit 4ec1f64: `.ci/run` in a fresh clone with
an empty HOME and a copy of the locked files beside it, on this machine (8 cores, every ngspice run on one
thread). In CI signoff runs eight benches at once, so these figures are 10 to 40 % above those of the same bench
run alone.

| bench | tt | ss | ff | notes |
|---|---|---|---|---|
| dco | 838 s | 1005 s | 1104 s | band table on the light sweep deck, codes and fine law in the core, three start-ups |
| mux | 757 s | 734 s | 863 s | ten rotations at full depth in one run, codes from the core |
| loop | 1561 s | 1466 s | 2556 s | fit 214 to 345 s, model 39 to 42 s, phase run 147 to 232 s, locked run (12 cycles) 1044 to 1934 s, replay 7 to 12 s |
| loop_spread | 1472 s | 1373 s | 2371 s | the same stages, locked run (11 cycles) 962 to 1726 s |
| mismatch | 423 s | 402 s | 604 s | codes, nominal start 23 to 68 s, 30 seeds 334 to 373 s |
| model | 1331 s | 1227 s | 1424 s | DCO fit 351 to 713 s, noise budget 200 to 212 s, cold start and two profile periods 511 to 670 s |
| divider | 120 s | 101 s | 108 s | phase_mux and div16 on kit-driven phases, wfac = 2 |
| bbpd, moncount, outbuf | about 190 s | about 200 s | about 200 s | these benches print no CPU figure; the numbers are from their own runs with `/usr/bin/time` (doc/blocks.md) |
| logic | 4 s | | | Verilator loop bench and Icarus reset test, no corner |

## Whole CI

The CI run of commit 4ec1f64 took 65.5 minutes of wall time (3930 s) and 387 CPU minutes: 22969 s of user and
224 s of system time of `.ci/run` and all its children, read by `/usr/bin/time` around it (build, unit tests,
the sign-off with its fault checks, 166 s). That is against the 200-minute budget, so a 2-core machine would need
about 3.2 hours. The item stands in `signoff/pending` as `ci-cost`. The longest single bench at one corner is loop
at ff (2556 s, 43 minutes), over the 25-minute aim, and it sets the end of the CI run on 8 cores.

What moved since e70b5d4 (366 CPU minutes, summed from the benches' own figures):

- At ff every core run stopped at the 2.5 ps step and was made again (doc/failures/ci-cost-ff-step.md). Seven
  changes of ngspice options did not remove the stop. A bench now remembers that its core or sweep deck has
  stopped and runs the later ones at the finer step at once, and the loop's phase run goes to trtol 1 at once
  when the fit needed the finer step. In this run the loop benches at ff made no failed phase or fine-law attempt.
- The loop fit scans five bands (band 63 added), the model's survey nine (band 63 added), and a divider bench
  (about 110 s a corner) and its fault check (166 s with the logic fault) were added.
- The model bench's cold start runs 6000 reference cycles longer since commit c2fb013 (about 24 us of model time),
  because lock came at 62.8 us at tt in this run; that adds about 150 CPU s a corner, not in the table above.

What costs most:

- The transistor loop runs. A simulated nanosecond of the whole core costs about 20 CPU s at tt and ss and about 35
  at ff (trtol 1), and each loop bench simulates about 55 ns in its locked run and 10 ns in its phase run. The
  core holds about 900 transistors with the kit drivers, and device evaluation is 88 % of a time point's CPU
  (`rusage all` on the phase deck at tt: 39.5 s of 45 s in the matrix load, 3.0 Newton iterations a point).
- The DCO's fit is measured three times over in CI, once in each of loop, loop_spread and model, at 210 to
  713 s each; benches share no results.
- The model bench's cold start and two profile periods (511 to 670 s).

By that count the budget is out of reach with the benches the plan defines: the two loop benches alone, cut to the
plan's ten reference cycles, would come to about 160 CPU minutes over the three corners (180 in this run), and
the band table, rotation run, 30 mismatch seeds, model fits and block benches add about 190. A core with fewer
devices (phase_mux holds 360 of them) is the lever left.

## Sharing the machine in CI

signoff runs eight benches at a time in the order of the rows. Every bench now runs a single ngspice process at a
time, so no bench needs a lower priority. The loop benches are single-thread chains (fit, model, phase run,
locked run, replay). signoff/hubrotor.toml gives mux 60 minutes and loop and loop_spread 110 minutes each, which
a bench reaches only if the whole run is near the 120-minute CI limit.
