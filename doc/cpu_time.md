# CPU time of the benches

Each figure is the CPU time of one bench at one corner, as the bench prints it (`cpu_s`, the user and system
time of its ngspice and Verilator children), from the CI run of commit 1a42278: `.ci/run` in a fresh clone with
an empty HOME and a copy of the locked files beside it, on this machine (8 cores, every ngspice run on one
thread), with single-thread loop runs beside it for parts of its first 40 minutes (one for 6 minutes, one
for 21). In CI signoff runs eight
benches at once, and a bench's CPU time is 15 to 35 % higher there than in a run of its own.

| bench | tt | ss | ff | notes |
|---|---|---|---|---|
| dco | 456 s | 517 s | 572 s | band table on the light sweep deck, codes and fine law in the core, three start-ups |
| mux | 419 s | 401 s | 464 s | ten rotations at full depth in one run, codes from the core |
| loop | 1605 s | 1085 s | 1881 s | fit 126 to 205 s, model 23 to 26 s, phase run with four held codes 240 to 451 s, locked run (12 cycles) 687 to 1196 s, replay 7 s; tt and ff at trtol 1 |
| loop_spread | 2168 s | 1450 s | 2454 s | the same stages with eight held codes (375 to 697 s) and the locked run on to 160 periods after hold entry (921 to 1497 s) |
| mismatch | 1310 s | 1227 s | 1453 s | detector stage 791 to 874 s (61 decision cores and four whole cells, a deck each), 60 seeds 400 to 430 s, codes and start 37 to 149 s |
| model | 888 s | 766 s | 945 s | DCO fit 195 to 386 s, noise budget 77 to 91 s, cold start and two profile periods 472 to 505 s |
| flow | 2950 s | | | stock flow with four router threads and the four timing sessions, no corner |
| divider (wfac = 2) | 48 s | 41 s | 55 s | |
| timing | 65 s | | | synthesis and the netlist timed at both libraries and both duty limits |
| bbpd, moncount, outbuf | | | | these benches print no CPU figure; their own runs with `/usr/bin/time` took 100 to 200 s a corner (bbpd 95 to 118 s on the tree of 2f224c4) |
| logic | 3 s | | | Verilator loop bench and Icarus reset test, no corner |

The five planted faults took 308 s of wall time after the rows, the DCO fault's model run at tt (about 280 CPU s,
now ending at cal_fail) the longest of them.

## Whole CI


The CI run of commit 890ac61 took 49.3 minutes of wall time (2960 s) and 262 CPU minutes: 15433 s of user and
266 s of system time of `.ci/run` and all its children, read by `/usr/bin/time` around it (build, unit tests,
the sign-off, 2803 s, with its two fault checks, 77 s). That is against the 200-minute budget, so a 2-core
machine would need about 2.2 hours. The item stands in `signoff/pending` as `ci-cost`. The longest single bench
at one corner is loop at ff (1871 s, 31 minutes), over the 25-minute aim, and it sets the end of the CI run on 8
cores.

The CI run of commit 4ec1f64 had taken 387 CPU minutes and 65.5 minutes. The benches and their simulated time
were nearly the same; that run shared the machine with the wire-load study, and every bench's CPU time was 40 to
90 % higher (dco at tt 838 s against 451 s). Its figures are not a measure of the design's cost.

What moved since 4ec1f64 besides the shared machine:

- The model bench's cold start runs 6000 reference cycles longer since commit c2fb013 (about 24 us of model time),
  because lock came at 62.8 us at tt in that run.
- Since then the model bench also judges its spectrum and readout from the first monitor window after lock,
  600 cycles later, and the planted circuit fault of the model (the DCO's fine unit capacitors a decade low)
  reruns the model bench at three corners in the fault check, about 1000 s a corner (1083 s at tt in its own run).
  The stock flow of the logic adds its own run and that of its planted fault. These are not in the table above.

What costs most:

- The transistor loop runs. A simulated nanosecond of the whole core costs about 14 CPU s at tt and ss and about 27
  at ff (trtol 1), and each loop bench simulates about 55 ns in its locked run and 10 ns in its phase run. The
  core holds about 900 transistors with the kit drivers, and device evaluation is 88 % of a time point's CPU
  (`rusage all` on the phase deck at tt: 39.5 s of 45 s in the matrix load, 3.0 Newton iterations a point).
- The DCO's fit is measured three times over in CI, once in each of loop, loop_spread and model, at 130 to
  574 s each; benches share no results.
- The model bench's cold start and two profile periods (469 to 529 s).

By that count the budget is out of reach with the benches the plan defines: the two loop benches alone, cut to the
plan's ten reference cycles, would come to about 110 CPU minutes over the three corners (129 in this run), and
the band table, rotation run, 30 mismatch seeds, model bench, block benches and the fault checks add about 190. A
core with fewer devices (phase_mux holds 360 of them) is the lever left.

## With the flow and four planted faults

The CI run of commit 5f5168a, the first with the stock flow of the logic and the planted DCO and flow faults,
took 64.7 minutes of wall time (3879 s) and 384 CPU minutes (22399 s of user and 661 s of system time). Its
sign-off took 2582 s for the specification rows, with the flow bench at 3274 CPU s (four router threads, 1189 s of
wall time) beside the transistor benches, and 1226 s for the four fault checks: the model bench at three corners in
a copy with the DCO fault (790 to 934 CPU s a corner at tt and ss) and the flow again without its derate (2869 CPU
s). The transistor benches' own figures were within 10 % of the table above. That run ended SIGNOFF FAIL only
because the DCO fault's model run at ff stopped in its noise run on a log line that the bench did not yet accept
(doc/failures/model-noise-log-two-nodes.md); the next commit mends the bench.

The CI run of 2e6dc1a, with that mend, ended SIGNOFF OPEN with all four faults caught. It took 87 minutes and 437
CPU minutes, but the stopped run before it still had eight ngspice runs going for its first ten minutes, so these
figures are not a measure of the design's cost.

The detailed router is the flow's cost: 39 CPU minutes of its 54. A layout at 35 % utilisation and a placement
density of 0.45 (against 45 % and 0.60) left about as many violations after the first pass and took 35 CPU minutes
to route clean, 9 % less, so the settings were kept. Each of the two flow runs in CI (the bench and its fault)
costs about 54 CPU minutes whatever the thread count.

## Sharing the machine in CI

signoff runs eight benches at a time in the order of the rows. Every bench now runs a single ngspice process at a
time, so no bench needs a lower priority. The loop benches are single-thread chains (fit, model, phase run,
locked run, replay). signoff/hubrotor.toml gives mux 60 minutes and loop and loop_spread 110 minutes each, which
a bench reaches only if the whole run is near the 120-minute CI limit.

## Since the netlist timing bench and the 60-seed mismatch bench

Bench CPU seconds measured on single `signoff sim` runs on the tree they name, on a machine shared with other
runs (load average 4 to 12 on 8 cores), so they are upper figures:

| bench | tt | ss | ff | run |
|---|---|---|---|---|
| timing | 28 s | | | synthesis and two timing sessions, tree after fbf5b6e, no corner |
| mismatch | 1042 s | 1074 s | 1035 s | 60 seeds 287 / 334 / 255 s, detector stage 725 / 709 / 703 s, branch commits eb57997 and 17c0131 |
| mux | 254 s | 246 s | 281 s | ten rotations with the enables saved, commit 81584b1 |
| loop_supply | 1067 s | | | by hand, not in CI, commit b1b85da |
| loop | 741 s | 758 s | 1320 s | tt on the tree of ee7a25c with the first counter cell, ss and ff on ee7a25c (the counter cell does not enter their figures' cost) |
| loop_spread | | 711 s | 1247 s | ee7a25c |
| model | 721 s | 642 s | 819 s | ee7a25c; ss with the longer run after it |

The derate fault now reruns the timing bench (about 30 CPU s) instead of the whole layout (2869 CPU s), and the
DCO fault reruns the model bench at tt alone (790 to 930 CPU s) instead of at three corners. The 60-seed mismatch
bench adds about 40 CPU minutes over the three corners against the 30-seed one, two thirds of it in the detector
stage.

## Whole CI of the netlist timing bench and the 60-seed mismatch bench

`.ci/run` in a fresh clone of b7cf3de, with an empty HOME and a copy of the locked files beside it, on this machine
(8 cores, nothing else running), ended SIGNOFF OPEN (spec 50 of 58 items, every failure on the pending list,
faults 4 of 4 in 835 s). `/usr/bin/time` around it read 3504 s of wall time and 19474 s of user and 267 s of system
time. The loop benches took 750 to 1476 CPU s a corner, the model bench 750 to 970 s, and the mismatch bench 1177
to 1342 s. The fault stage is now set by the DCO fault's single model run at tt.

Whole CI: 329 CPU minutes, 58 minutes of wall time, commit b7cf3de

## Whole CI with the loop bench's progress lines and the peak reduction over whole periods

`.ci/run` in a fresh clone of a4dd222, with an empty HOME and a copy of the locked files beside it, on this machine
(8 cores; a 60-seed mismatch run of another tree and one loop run shared it for most of the time), ended SIGNOFF
OPEN (spec 50 of 58 items, every failure on the pending list, faults 4 of 4 in 642 s). `/usr/bin/time` around it
read 3848 s of wall time and 18576 s of user and 251 s of system time. Bench CPU seconds of that run:

| bench | tt | ss | ff |
|---|---|---|---|
| loop | 827 | 777 | 1442 |
| loop_spread | 763 | 720 | 1254 |
| model | 738 | 668 | 856 |
| mismatch | 1249 | 1204 | 1355 |
| dco | 391 | 460 | 534 |
| mux | 397 | 369 | 430 |
| divider (wfac = 2) | 52 | 50 | 58 |
| flow | 2848 | | |
| timing | 38 | | |
| logic | 2 | | |

The loop at ff is still the longest single bench (24 CPU minutes), and the flow (47 CPU minutes on four router
threads) the costliest. The faults took 642 s of wall time, set by the DCO fault's model run at tt.

Whole CI: 314 CPU minutes, 64 minutes of wall time, commit a4dd222

## Whole CI of the documents' commit

`.ci/run` in a fresh clone of 36d1a23 (the code of a4dd222 with the documents made from its run), the same way and
with nothing else running on the machine, ended SIGNOFF OPEN (spec 50 of 58 items, every failure on the pending
list, faults 4 of 4 in 934 s). `/usr/bin/time` read 3338 s of wall time and 17613 s of user and 239 s of system
time. The benches took 709 / 677 / 1285 CPU s (loop, tt / ss / ff), 663 / 631 / 1266 s (loop_spread), 704 / 645 /
848 s (model), 1091 / 1047 / 1245 s (mismatch), 322 / 380 / 431 s (dco), 307 / 296 / 341 s (mux) and 3107 s
(flow), about 10 % under the shared-machine figures of a4dd222.

Whole CI: 298 CPU minutes, 56 minutes of wall time, commit 36d1a23

## Whole CI of the step model's shared phase rule

`.ci/run` in a fresh clone of 638c6b4, the same way, ended SIGNOFF OPEN (spec 50 of 58 items, every failure on the
pending list, faults 4 of 4 in 633 s). `/usr/bin/time` read 3067 s of wall time and about 299 CPU minutes of user
and system time; the per-bench figures of that run were not kept.

Whole CI: 299 CPU minutes, 51 minutes of wall time, commit 638c6b4

## Benches with the half-cycle decision delay

Single `signoff sim` runs of the tree of commit da3912a, several at once on the shared machine: loop 570 / 542 /
1013 CPU s (tt / ss / ff), loop_spread 534 / 495 / 939 s, and bbpd 89 / 72 / 100 s with its longer fine ramps.
In the CI run of 36d1a23 the same benches took 709 / 677 / 1285 s and 663 / 631 / 1266 s; what part of the
difference comes from the deck and what from the machine's load was not studied.

## Flow with its timing at both reference duty limits

A single `signoff sim` run of the flow bench on the tree of commit 63452bd, on the shared machine (load average
8 to 12 on 8 cores, the netlist timing bench beside it for its first two minutes), took 2938 CPU s (2814 s user,
124 s system) and 1887 s of wall time with four router threads. The four timing sessions of the routed block
(slow and fast libraries, each at 40 and 60 % duty) took 20 CPU s of it.

## Mismatch bench with the retiming chain

Single `signoff sim` runs of the mismatch bench on the schematic, tree of commit 99dfafb, the three corners at
once on the shared machine (load average 6 to 17 on 8 cores), so they are upper figures. Every seed's detector
runs on its decision core, and the nominal detector and three seeds also run whole. No detector deck ran again
at the finer step. At ff the nominal start stopped with "timestep too small" and ran once more at its finer step
(`start_retried = 1`).

| bench | tt | ss | ff | run |
|---|---|---|---|---|
| mismatch | 1097 s | 1044 s | 1226 s | detector stage 748 / 708 / 785 s, 60 seeds 318 / 306 / 340 s, codes and start 32 / 31 / 101 s, tree of 99dfafb |

`/usr/bin/time` around `signoff sim` read 1129, 1075 and 1259 s of user and system time and 25.1, 24.3 and 27.3
minutes of wall time, against the bench's time-out of 60 minutes.

## The DCO fault's model run ends at cal_fail

The model deck now stops once cal_fail is asserted, and the model bench then prints `locked = 0` with the time of
the failure, so the planted DCO fault no longer simulates the whole cold start. Single `signoff sim` runs of the
model bench at tt on the schematic, on a machine shared with other runs (load average about 16 on 8 cores),
with the user and system time read by `/usr/bin/time`:

| run | commit | CPU s | fit / noise / cold start (bench) |
|---|---|---|---|
| DCO fault, whole cold start | 6560cff | 847 | 232 / 113 / 474 s |
| DCO fault, stopped at cal_fail at 13.48 us | 9f0a2db | 280 | 163 / 72 / 40 s |
| healthy design | 6560cff | 725 | 225 / 79 / 397 s |
| healthy design | 3e01f2f | 857 | 215 / 83 / 523 s |
| healthy design | 4722e4e | 755 | 218 / 74 / 422 s |

The fault's run saves about 430 CPU s in its cold start, and the whole run falls from 847 to 280 CPU s. The fit
and noise stages do the same work in both fault runs, so their difference is the machine's load. The three
healthy runs printed the same figures, lock at 34.589 us included, and the spread of their CPU time is the load
as well.

## Loop benches with the settled start and the new rule

Single `signoff sim` runs of the tree of commit 1cc2fdf on the schematic, all six at once and beside the
wire-load runs below (load average 8 to 12 on 8 cores), so they are upper figures. The settled start holds four
whole codes in the phase run (eight in `loop_spread`), which is where the phase run's added cost lies, and the
windows are 12 and 11 cycles as before. The stage figures are the bench's own.

| bench | tt | ss | ff | fit / model / phase / locked / replay |
|---|---|---|---|---|
| loop | 1264 s | 775 s | 1453 s | 149 / 18 / 271 / 820 / 6 s at tt, 87 / 19 / 166 / 497 / 6 s at ss, 145 / 17 / 319 / 965 / 6 s at ff |
| loop_spread | 1703 s | 1122 s | 2124 s | 143 / 18 / 422 / 1110 / 10 s at tt, 91 / 18 / 271 / 733 / 9 s at ss, 147 / 18 / 547 / 1403 / 9 s at ff |

Against the runs of da3912a (570 / 542 / 1013 s and 534 / 495 / 939 s) the phase run adds about 110 to 360 CPU s
a corner, and at tt the fit's band scan now stops at node vdd, runs again at 1.5 ps, and sends the phase and
locked runs to trtol 1, which costs 19 to 24 % (doc/failures/loop-ff-retime-stack-step.md). The same loop bench at
tt with doubled wire loads did not stop there and took 852 CPU s at trtol 7. The wire-load runs of the same tree
(`--at wfac=2`, beside the six above) took 852, 768 and 1471 CPU s for loop and 1159, 1123 and 2211 s for
loop_spread at tt, ss and ff.

## CI run of 1a42278

Whole CI: 415 CPU minutes, 71 minutes of wall time, commit 1a42278

That run took 24455 s of user and 435 s of system time of `.ci/run` and all its children, read by `/usr/bin/time`
around it, and 4273 s of wall time. It is over the 200-minute budget and over the 302 of the clean clone of
697dd65. The loop benches alone took 177 CPU minutes (92 in the CI run of 638c6b4): the settled start holds four
or eight whole codes in the phase run, loop_spread's locked run goes on to 160 periods after hold entry, and at
tt the fit's band scan stops at node vdd, so the tt phase and locked runs go to trtol 1 at once (19 to 24 % more).
The mismatch bench took 66 CPU minutes, the flow 49, the model 43, the dco bench 26 and the mux bench 21. The
cuts left are the phase run's trtol chosen from its own deck rather than from the band scan, the band scan's stop
at vdd itself (doc/failures/loop-ff-retime-stack-step.md), and fewer held codes in loop_spread.

## CI run of 4f2f172

The same code as 1a42278 with documents, plots and the pending list after it, run the same way with nothing
beside it: SIGNOFF OPEN with the same figures, 62 of 70 specification items and the five planted faults caught.
It took 21163 s of user and 388 s of system time and 3472 s of wall time. The difference from 1a42278 is the
machine's load (two single-thread loop runs beside that one for part of it).

Whole CI: 359 CPU minutes, 58 minutes of wall time, commit 4f2f172

## Loop benches with the phase run at trtol 7 and the settled coarse bank

The runs of this section and the next three were made on commits (bd8650c, 7c18fc1, 575dc9d, 1e57bdd) that were
not kept in the history; their code went in again as one commit after them, and the next CI run recorded below is
of that commit. Each is named here by its hash and by what its tree held.

The phase run now starts at the fit's trtol at every corner and goes to trtol 1 only if it stops there; before,
the tt runs went to trtol 1 whenever the fit's band scan had stopped on its step. Single `signoff sim` runs on the
schematic, nine at once with two other single-thread runs beside them (load average 8 to 11 on 8 cores), so they
are upper figures. Stage figures are the bench's own (fit / model / phase / locked / replay), the total is the user
and system time of `signoff sim` read by `/usr/bin/time`.

| bench | tt | ss | ff | tree |
|---|---|---|---|---|
| loop | 784 s (110 / 23 / 198 / 441 / 8) | 748 s (115 / 24 / 187 / 409 / 10) | 1300 s (172 / 20 / 328 / 767 / 8), trtol 1 | bd8650c |
| loop_spread | 1052 s (110 / 23 / 297 / 607 / 10) | 984 s (112 / 23 / 273 / 559 / 12) | 1792 s (174 / 19 / 487 / 1098 / 8), trtol 1 | bd8650c |
| model | 758 s | 705 s | 858 s | bd8650c |

Against the runs of 1cc2fdf above (1264 / 775 / 1453 s and 1703 / 1122 / 2124 s) the tt runs at trtol 7 take 38
to 40 % less. At ff the phase run still stopped at trtol 7 on that tree, about 5.6 ns in, and the retry cost
about 100 CPU s a bench before it. The stop came from the output buffer's unloaded mirror stage
(doc/failures/loop-ff-trtol7-stop.md); with its load `loop` at ff ran at trtol 7 in 872 CPU s (phase 178 s,
locked 592 s) on the cells of 4806f83 with that mend alone.

## CI run of 7c18fc1

`.ci/run` in a fresh clone of 7c18fc1 (slvt coarse switches, the output buffer's mirror load, the phase run at
trtol 7 at every corner), with an empty HOME and a copy of the locked files beside it and nothing else running,
took 15576 s of user and 355 s of system time and 2420 s of wall time: 266 CPU minutes and 40 minutes. It ended
SIGNOFF FAIL on one row outside the pending list, model_lock at ff, whose frequency reading the next commit
mends (doc/failures/model-lock-frequency-window-end.md). Bench CPU seconds of that run, as the benches print them:

| bench | tt | ss | ff |
|---|---|---|---|
| loop | 707 | 670 | 761 |
| loop_spread | 1006 | 939 | 1130 |
| model | 679 | 639 | 685 |
| mismatch | 942 | 885 | 1021 |
| dco | 294 | 340 | 318 |
| mux | 290 | 284 | 313 |
| flow | 2524 | | |
| timing | 51 | | |

No loop run went to trtol 1; the loop benches took 87 CPU minutes against 148 in the CI run of 4f2f172. The
faults took 234 s of wall time.

## CI run of 575dc9d

The code of 7c18fc1 with the model lock's frequency read from a line through the DCO edges, run the same way with
nothing else on the machine: SIGNOFF OPEN, 63 of 70 specification items with every miss on the pending list, the
five planted faults caught in 241 s. `/usr/bin/time` read 15053 s of user and 346 s of system time and 2347 s of
wall time. Bench CPU seconds (tt / ss / ff): loop 684 / 639 / 741, loop_spread 967 / 917 / 1055, model 678 / 618 /
669, mismatch 930 / 878 / 997, dco 270 / 321 / 291, mux 273 / 258 / 281, flow 2418, timing 53. That is under the 320
CPU minutes that the loop's revision allowed and still over the 200-minute budget; the flow (40 CPU minutes), the
mismatch bench (47) and the loop benches (83) are the largest parts.

Whole CI: 257 CPU minutes, 39 minutes of wall time, commit 575dc9d

## CI run of 1e57bdd

The code of 575dc9d with the held codes read by the model's line fit and the end-edge frequency reading removed,
run the same way: SIGNOFF OPEN with the same 63 of 70 specification items and the five planted faults caught.
`/usr/bin/time` read 15482 s of user and 349 s of system time and 2414 s of wall time.

Whole CI: 264 CPU minutes, 40 minutes of wall time, commit 1e57bdd

## CI run of 92b06ed

The code of 1e57bdd committed again as 0b99fdc, with its records in 92b06ed. `.ci/run` in a fresh clone with an
empty HOME and a copy of the locked files beside it, while four other single-thread simulation jobs shared the
machine (load average 7 to 13 on 8 cores), so the wall time is an upper figure: SIGNOFF OPEN, 63 of 70
specification items with every miss on the pending list, the five planted faults caught in 268 s. `/usr/bin/time`
read 15667 s of user and 374 s of system time and 2800 s of wall time. Bench CPU seconds, as the benches print them:

| bench | tt | ss | ff |
|---|---|---|---|
| loop | 701 | 669 | 758 |
| loop_spread | 1008 | 926 | 1088 |
| model | 673 | 641 | 686 |
| mismatch | 968 | 917 | 1024 |
| dco | 273 | 335 | 313 |
| mux | 277 | 275 | 291 |
| divider, wfac = 2 | 37 | 36 | 39 |
| flow | 2644 | | |
| timing | 50 | | |

Whole CI: 267 CPU minutes, 47 minutes of wall time, commit 92b06ed

## Blocks on 20 nm gates: the DCO ring, the arbiter detector and the counter's synchroniser

Single `signoff sim` runs on the schematic, with up to eight single-thread runs on the machine at once, so they are
upper figures. CPU is the user and system time of `signoff sim` read by `/usr/bin/time`.

| bench | tt | ss | ff | tree |
|---|---|---|---|---|
| dco, ring of 20 nm gates | 320 s | 392 s | 387 s | 36e34c5 |
| dco, ring of 20 nm gates, wfac = 2 | | 380 s | 292 s | 36e34c5 |
| moncount, three-flop synchroniser with its regeneration run | 217 s | 224 s | 219 s | c052765 |
| divider with the counter, wfac = 2 | 51 s | 51 s | 58 s | c052765 |
| divider_fast (8 GHz), ff only | | | 33 s | c052765 |
| bbpd, arbiter with its wide and unequal-edge cases | 336 s | 286 s | 367 s | ced3da1 (tt), 6c70969 |
| mismatch, arbiter with slvt input stages | | 1903 s | | 100cf26 |
| loop | 859 s | 818 s | 911 s | 6c70969 |
| loop_spread | 1196 s | 1108 s | 1269 s | 6c70969 |

Against the CI run of 92b06ed the counter bench adds about 110 CPU s a corner for its en sweep's regeneration run,
the detector bench about 150 to 190 s a corner for its wide ramp and its unequal-edge case, and the loop benches
about 100 to 180 s a corner with the larger core (1003 transistors against 838). The mismatch bench at ss took
1903 CPU s on the arbiter tree, about twice its 917 s in the CI run of 92b06ed; the CI run below measures it at
every corner.

## CI run of af11e29

`.ci/run` in a fresh clone of af11e29 (the DCO ring on 20 nm gates, the arbiter detector with div16's four-fin
driver and the counter's three-flop synchroniser), with an empty HOME, a copy of the locked files beside it and
nothing else running, ended SIGNOFF FAIL with exit status 2: 65 of 74 specification items met, the model bench's
DCO noise run at ff stopped on a singular matrix, and its four rows gave no value at ff
(doc/failures/model-noise-ff-20nm-ring.md). The six planted faults were caught in 1124 s. `/usr/bin/time` read
27701 s of user and 386 s of system time and 4644 s of wall time: 468 CPU minutes and 77 minutes. Bench CPU seconds,
as the benches print them (the machine ran at a load average of 8 to 10, above its 8 cores, for much of the run,
and the same loop bench took 859 CPU s at tt in a single run of the same cells beside seven others):

| bench | tt | ss | ff |
|---|---|---|---|
| loop | 1118 | 1060 | 1190 |
| loop_spread | 1504 | 1411 | 1730 |
| model | 810 | 795 | stopped |
| mismatch | 2284 | 2189 | 2483 |
| dco | 419 | 501 | 492 |
| mux | 393 | 368 | 433 |
| moncount | 262 | 225 | 266 |
| divider, wfac = 2 | 75 | 65 | 79 |
| divider_fast | | | 46 |
| flow | 3095 | | |
| timing | 62 | | |

The mismatch bench's detector stage took 1730 to 1977 CPU s a corner against about 500 before, because each
seed's decision core now holds the arbiter's 127 devices against the former detector's 32. The faults took 1124 s
against 268, from the two detector faults that rerun the detector bench with its new wide and unequal-edge cases.
main went back to the cells and benches of 92b06ed after this run, so the CI run of 92b06ed is the one that stands
for main.

Whole CI: 468 CPU minutes, 77 minutes of wall time, commit af11e29 (SIGNOFF FAIL, withdrawn)

Whole CI: 267 CPU minutes, 47 minutes of wall time, commit 92b06ed

## CI run of 1d6dae9

`.ci/run` in a fresh clone of 1d6dae9 (band hops by the step of the pair crossed: three more 1024-cycle windows
in the calibration, the logic bench's hop cases and the planted fault hop_single_step), with an empty HOME, a copy
of the locked files beside it and nothing else running on the machine, ended SIGNOFF OPEN with exit status 0: 65
of 73 specification items met and the six planted faults caught in 252 s. `/usr/bin/time` read 18672 s of user
and 421 s of system time and 2985 s of wall time: 318 CPU minutes and 50 minutes. Bench CPU seconds, as the
benches print them:

| bench | tt | ss | ff |
|---|---|---|---|
| loop | 870 | 834 | 958 |
| loop_spread | 1231 | 1112 | 1216 |
| model | 751 | 710 | 758 |
| mismatch | 1159 | 1085 | 1195 |
| dco | 344 | 399 | 381 |
| mux | 353 | 322 | 380 |
| divider, wfac = 2 | 44 | 40 | 47 |
| flow | 3250 | | |
| timing | 62 | | |
| logic | 20 | | |

The logic bench took 20 CPU s against 3, the hop cases 15 s of it, and the new fault about 30 s of wall time for
its build and bench. The model bench runs a fixed number of reference cycles, so the longer calibration (lock at
47.9, 42.6 and 42.9 µs against 31 to 34 µs) costs it nothing. Every transistor bench, with cells and decks
unchanged since the CI run of 92b06ed, took 15 to 30 % more CPU here; that run shared the machine with four other
jobs, and the cause of the difference was not looked into.

Whole CI: 318 CPU minutes, 50 minutes of wall time, commit 1d6dae9

## CI run of 4388bdd

The same with the filter's integrator selected after its flops (doc/failures/logic-early-fanout.md), after the CI
run of 53840b3 had failed timing_setup_slack_duty40 at -4.9 ps. `.ci/run` in a fresh clone, empty HOME, locked
files beside it, nothing else running: SIGNOFF OPEN, exit status 0, 65 of 73 specification items met, six faults
caught in 294 s. `/usr/bin/time` read 19136 s of user and 420 s of system time and 3099 s of wall time.

| bench | tt | ss | ff |
|---|---|---|---|
| loop | 908 | 876 | 966 |
| loop_spread | 1233 | 1157 | 1214 |
| model | 731 | 677 | 722 |
| mismatch | 1183 | 1137 | 1195 |
| dco | 368 | 459 | 404 |
| mux | 421 | 361 | 400 |
| divider, wfac = 2 | 38 | 36 | 47 |
| flow | 3275 | | |
| timing | 59 | | |
| logic | 16 | | |

Whole CI: 326 CPU minutes, 52 minutes of wall time, commit 4388bdd
