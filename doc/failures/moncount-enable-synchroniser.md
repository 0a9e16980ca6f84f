# moncount: en synchroniser left a mid level for a cycle

The counter's en crossed into the DCO domain through two plain TSPC flops. The review of the built specification
(M13) found that at ss a rising en 21.588 ps after the clock edge held the first flop's output at 0.35 to 0.55 vdd
for a cycle, and that a falling en at -1.611 ps dipped the count clock to 0.40 vdd. The counter bench placed en
100 and 130 ps from a clock edge, so it never came near the sampling point.

A counter bench that sweeps both en edges through the sampling window was built with the fix below (commit
c09d6b7, kept in the history by the merge that records it). We ran it at ss on the
TSPC cell, in a copy of the project with the cell of commit fbf5b6e and sync1's stage 3 output saved in place of
sync1q (schematic). The bisection of the rising flip converged to +21.587 ps, the review's offset, and the falling
flip to -1.085 ps. The row moncount_enable_sweep read 119 errors, all on sync1's output. Near the flips it stayed
between 20 and 80 % of vdd for longer than a quarter period at 19 points: for 252 ps, a whole clock cycle, in the
window with the +21.588 ps rising edge, for 248 to 250 ps at every rising bisection point, and for 126 to 151 ps
at nine more points. Its decision came up to 188 ps after the clock edge. The other errors were 12 ps glitches of
the TSPC stage 3 output, which return to the rail they left and appear in every window. The count clock had no
runt and every count was right in that run, so the dip of the count clock to 0.40 vdd at -1.611 ps was not
reproduced with the bench's kit buffers.

Fix: both flops are sense-amplifier flops with an SR latch, the topology that synchronises rot in phase_mux,
clocked by the rising clock. An en edge on the sampling edge only delays sync1's decision, and sync2 has a whole
cycle before it samples sync1. ens is a static inverter from sync2's latch. On the mended cell the bench reads no
runt and no count error at tt, ss and ff, with each flip bisected to under 1 fs. sync1's longest delay from its
clock edge is 64, 99 and 44 ps at tt, ss and ff, well inside the 250 ps cycle.

## Withdrawn, then back in the product

With the mended counter in the core, the transistor loop at tt no longer locked under the rule of that time, which
read the last edge alone: its 12-cycle window ended at 7.5 ps against 5 ps, with every other lock check met (loop
bench at tt, schematic, tree of commit ee7a25c). The rule sampled a bang-bang limit cycle of about ±7.5 ps, so any
change to the core moved where the window ended on it, and the product kept the TSPC synchroniser for a while. The
loop now decides in half a reference cycle, which keeps the limit cycle inside ±5 ps, and lock reads the last four
edges.

The sense-amplifier synchroniser is back in the product with a third flop, which the MTBF at ss with every wire
load doubled asked for (doc/moncount.md), and the counter's four keepers are stacks of two 20 nm gates in place of
one 40 nm gate. The rows moncount_enable_sweep, divider_ratio_fastest_band and moncount_count_fastest_band are
back. With this cell in the core the transistor loop locks at every corner, spread off and at full depth (loop
and loop_spread benches, schematic, tree of commit 88684c4):

| bench | corner | locked | phase error of the last edge | monitor_error_counts | CPU |
|---|---|---|---|---|---|
| loop | tt | 1 | 1.50 ps | 0 | 796 s |
| loop | ss | 1 | -0.13 ps | 0 | 808 s |
| loop | ff | 1 | -0.08 ps | 0 | 808 s |
| loop_spread | tt | 1 | -1.11 ps | | 1131 s |
| loop_spread | ss | 1 | -3.01 ps | | 1118 s |
| loop_spread | ff | 1 | 2.59 ps | | 1174 s |
