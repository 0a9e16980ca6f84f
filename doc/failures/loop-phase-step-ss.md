# Phase-step agreement at ss: quantised slews, and the detector's threshold in the loop

With the half-cycle decision, the settled start and the last-four rule, `loop` locked at tt, ss and ff (signoff
sim of the tree of 1cc2fdf, schematic). The phase-step agreement, the slew before the first crossing and the
edge of that crossing, read 6.2 % at tt and 0.2 % at ff, and 23.0 % at ss against the 20 % of the row.

The first reading of the new figure (tree of 67bf349) gave no value at ss, because the transistors' error never
crossed zero: it slewed from -11 ps to -1.8 ps and then cycled between -3.9 and -1.1 ps. The run's own decisions
bracket the detector's threshold in the loop at -2.57 ± 0.43 ps, where the bbpd bench reads -0.79 ps. In the core
div comes from div16's 2-fin inverter and ref from a kit buffer, and the bbpd bench drives both inputs alike, so
the two benches see different edges (the design review, P8). The figure is now read against the threshold that
the decisions bracket, and the model starts as far from its zero.

Read that way, the transistors slew 1.35 ps an edge at ss and the model 1.65. The fine LSB at ss is 2.41 MHz,
above the 2 MHz proportional step, so every decision moves the code by a whole LSB one way or the other, and the
model's dither residue at closing is not the transistors' (their codes part on the second cycle, 48 against 49).
Over the five edges of the slew that quantisation moves the slope by about a fifth. This is the first recorded
attempt. The levers left are the fine LSB of about 0.8 MHz at tt that the varactor fine bank brings, and a model
replay started from the transistors' dither state at closing.

The second attempt wrote the same fine preset again three edges before closing in both the transistor plan and
the replay, so that both would close on the same residue. The filter keeps its dither residue through a preset
write, so the open-loop codes after the second write (49, 50, 49 at ss) no longer followed the residue that the
bench rebuilds from the first write (49, 49, 49), and the bench stopped on that check (loop at ss, an
experimental tree on top of 1a42278, not kept). Restarting the residue on a preset write is a logic change, to
be made with a logic-bench case before the bench can lean on it.

The third attempt closes the model on the transistors' residue without a logic change. The residue at closing is
the preset's fraction summed over the open-loop falling edges, and the model now waits a number of idle edges before
its enable so that it sums the same count modulo the fraction's period (`replay_pause`); the bench checks the residue
that the model's own codes show. Replayed on the transistor run at ss of the CI run of 4f2f172 (a model run of
10 CPU s, 251 idle edges), the model's codes then equal the transistors' at every falling edge from before closing
to the end of the window, and the figure still reads 22.5 % (slew 1.35 against 1.65 ps an edge, crossing 5.74
against 5.21; RMS difference 14.4 % against 17.2 %). So the residue was not the cause.

What differs is the first cycle, in which the loop is still open. With the same codes the transistors' error moves
-1.62 ps and the model's -0.55 ps; from the second edge on the two slew alike (1.46 to 1.79 against 1.79 to 1.86 ps
an edge). Fitted over each span in which the code stayed constant, the transistor DCO at ss runs above the frequency
that the same code gives later in the run and in the phase run's held codes: +210 ppm 5 to 7 ns after its enable,
+100 ppm at 9 to 13 ns, +38 at 13 to 17 ns, +12 at 21 to 33 ns and 0 at 38 to 42 ns. The phase run's preset error
shows the same excess right after enable (about 186 ppm at ss, 68 at tt, 4 at ff, against the held codes' law). The
locked run closes about 5 ns after the enable, so the step starts while the DCO still settles, and the model's DCO
does not settle.

The cause was the coarse bank (doc/failures/dco-settling-after-enable.md): a coarse pair that opens while the ring
is held is left about 0.3 V off its running level, and only the open switch's subthreshold current brings it back.
The coarse switches are now slvt, and the ring settles within about 10 ns of en at ss. With that cell, the residue
replay and the phase run at trtol 7 where it runs (signoff sim of the tree with slvt coarse switches, before the output buffer's mirror load, schematic), the figure reads
14.9 % at tt, 5.95 % at ss and 0.70 % at ff, and every row of `loop` holds at the three corners. At tt the
transistors still slew faster than the model (2.06 against 1.77 ps an edge), by 0.2 to 0.5 ps a cycle at fine codes
51 and 52 whose held frequencies the model takes exactly, which was not analysed further.

The threshold in the loop also sets the margin of lock. The step model passes 99.4 % of spread-off windows and
87.4 % at full depth at -2.5 ps, against 98 % or more within ±1.5 ps, and with every wire load doubled the
threshold reads -4.19 ps at tt and -7.78 ps at ss, where the spread-off windows miss. The symmetric detector with
div's driver sized to the reference edge is the fix.
