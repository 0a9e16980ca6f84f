# Loop benches at ff: the first reference edge stops the phase run

The detector's retiming chain is three inverters of five stacked 20 nm gates on ref. The 24 nodes inside those
stacks carry no wire load, while every other node of the detector carries 0.15 fF. At ff the loop and
loop_spread benches now fail in their phase run, because both of its attempts stop with "timestep too small"
as the first reference edge reaches the chain.

## What the runs showed

We read the loop and loop_spread runs of commit 67bf349 (schematic, one ngspice thread each) at tt, ss and ff.
The two benches stopped at the same times at each corner. Their user and system times were 196 and 202 CPU s
at ff, 1332 and 1433 s at tt and 952 and 999 s at ss (loop and loop_spread).

| corner | deck | stop | ngspice names | what followed |
|---|---|---|---|---|
| ff | band scan of the fit, 2.5 ps step | 1.420 ns | node vdd | run again at 1.5 ps, which passed, and the fine-law run went to 1.5 ps at once |
| ff | phase run at trtol 1, first because the fit had stopped | 1.026 ns | cause unrecorded | run again at the fit's trtol of 7 |
| ff | phase run at trtol 7 | 1.031 ns | cause unrecorded | the bench failed and gave no ff figures |
| tt | band scan of the fit, 2.5 ps step | 1.628 ns | node vdd | run again at 1.5 ps, which passed, and the phase and locked runs went to trtol 1 at once and passed (`runs_retried = 2`) |
| ss | none | | | |

The earlier ff stop, a singular drain node of a MOS gate load with drain, source and bulk on one rail, was
removed with the idle inverter loads (8cee498 in the tree of 67bf349, 6560cff here). These runs contain that change, and the phase run still stops
26 ps into the first reference ramp.

## Phase run at ff

The bench's reference source ramps from 0 to 0.735 V between 1.00 and 1.02 ns, and ref at the detector crosses
mid-rail at 1.026 ns. We ran a copy of the ff phase deck of loop (trtol 1) with every node saved. In the 5 ps
before the stop, the PMOS stack of the chain's first stage turns off and its four inner nodes rise from 0.73 V
to between 0.88 and 0.92 V, up to 0.19 V above the supply. Idle stacks sit outside the rails too, from about
0.5 ns on and so before the edge: the inner nodes of the third stage's NMOS stack at -0.17 V and those of the second stage's
PMOS stack at 0.92 V. These nodes have only the devices' own capacitance, so their voltage is set by the charge
of the channels that turn off, and the Newton iterations stop converging.

Copies of the same deck, each with one change to the detector (run by hand, not in the product):

| change | trtol | result |
|---|---|---|
| none | 1 | stops at 1.026 ns, as in the bench |
| 0.15 fF on the 24 inner nodes of the chain and the 8 of the div dummy stack | 1 | runs to its end at 21.25 ns in 331 CPU s |
| 0.15 fF on the chain's 24 inner nodes | 1 | passes the first edges (run to 3 ns) |
| 0.15 fF on the first stage's 8 inner nodes | 1 | passes the first edges (run to 3 ns) |
| 0.02 fF on all 32 | 1 | passes the first edges (run to 3 ns) |
| 0.15 fF on the div dummy stack's 8 inner nodes | 1 | stops at 1.026 ns |
| 0.15 fF on the chain's 24 inner nodes | 7 | stops at 5.12 ns, cause unrecorded |

The cause of the phase run's stop is therefore the first stage's inner stack nodes, which have no capacitance.
The stop at 5.12 ns at trtol 7 is the older ff stop near the DCO's start (see the note on the cost of CI at
ff), which the bench's attempt at trtol 1 already covers.

The fix (commit 2f224c4) is 0.02 fF on each of the 32 inner stack nodes. It stands for the shared diffusion
between two gates, which the kit's cards leave without junction or fringe capacitance (cfs = cfd = 0), and it
scales with cfac but not with wfac, because it is no wire. The detector bench reads an early delay of 851 to 861,
1141 to 1156 and 674 to 681 ps at tt, ss and ff and an offset of 0.61, -0.79 and 1.52 ps with it, within a few
picoseconds of the cell without it, and loop and loop_spread at ff then locked (signoff sim at ff, tree of
2f224c4, schematic: phase runs at trtol 1, tails 2.39 and 0.88 ps).

## Band scan at tt and ff

The band scan's stop names vdd, the IP's supply behind 0.25 ohm and 200 pF. At both corners the last accepted
step holds a falling edge of mirror3 in the output buffer, the last stage of its mirror side, which carries only
its own 0.15 fF (0.73 to 0.21 V in one 2.5 ps step at ff). In copies of the ff band scan, a 2 fF load on mirror3
moved the stop to 2.54 ns, and the 0.15 fF stack loads above moved it to 0.90 ns, so neither is the cause. The
cause stays open, as in the earlier notes on the stop at vdd. The retry at 1.5 ps passes at both corners.

At tt this stop is new to the loop benches. The bench takes a stopped band scan as a sign that its core runs
stop at the fit's trtol, so the tt phase and locked runs now run at trtol 1, which costs 19 to 24 % more CPU.
