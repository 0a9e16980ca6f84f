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

## Not in the product yet

With the mended counter in the core, the transistor loop at tt no longer locked: its fit moved the start by about
70 ppm (preset error 221 ppm against 293 ppm) and its 12-cycle window ended at 7.5 ps against the lock rule's
5 ps, with every other lock check met (loop bench at tt, schematic, tree of commit ee7a25c). The same tree with the
old counter cell locked at 4.9 ps. The rule samples a bang-bang limit cycle of about ±7.5 ps, so any change to the
core moves where the window ends on it. The counter's new cell, its en-sweep bench and row
(moncount_enable_sweep), and the divider bench that carries the counter at 8.0 GHz (rows
divider_ratio_fastest_band and moncount_count_fastest_band) therefore wait for the shorter decision delay that keeps
the limit cycle inside the rule, and the product keeps the TSPC synchroniser. These runs were made with them on the
schematic:

| bench | corner | wfac | clock | divided periods | period_errors | tc_errors | count_error | lowest high level | CPU |
|---|---|---|---|---|---|---|---|---|---|
| divider | tt | 2 | 4 GHz | 3 | 0 | 0 | 0 | 99.4 % | 54 s |
| divider | ss | 2 | 4 GHz | 3 | 0 | 0 | 0 | 98.6 % | 54 s |
| divider | ff | 2 | 4 GHz | 3 | 0 | 0 | 0 | 99.3 % | 62 s |
| divider_fast | ff | 1 | 8 GHz | 2 | 0 | 0 | 0 | 99.0 % | 33 s |
| divider_fast | ff | 2 | 8 GHz | 2 | 0 | 0 | 0 | 99.3 % | 35 s |
| divider_fast | tt | 1 | 8 GHz | 3 | 0 | 0 | 0 | 99.1 % | 35 s |
| divider_fast | ss | 1 | 8 GHz | 3 | 0 | 0 | 0 | 98.9 % | 32 s |

These are `signoff sim` runs on the schematic with the divider files and cells of commit 6233c5c (the divider_fast
run at ff with wfac = 1 was made at 48baf97, with the same files). The count window holds 40 edges in every run.
The tt and ss runs at 8 GHz are not rows. They show that the cells count right there too, above the fastest band
of those corners. With the planted fault (tests/faults/div16_stack_order.patch applied to a copy) the divider
bench at ss with wfac = 2 still reads 6 of 6 divided periods at 8 mux cycles, with the counter in the deck.
