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

The threshold in the loop also sets the margin of lock. The step model passes 99.4 % of spread-off windows and
87.4 % at full depth at -2.5 ps, against 98 % or more within ±1.5 ps, and with every wire load doubled the
threshold reads -4.19 ps at tt and -7.78 ps at ss, where the spread-off windows miss. The symmetric detector with
div's driver sized to the reference edge is the fix.
