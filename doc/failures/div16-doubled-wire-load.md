# div16: bit 3 toggled twice a cycle at ss with doubled wire loads

In the wire-load study (`make wireload`, every wire load doubled) the loop benches at ss lost lock, with divided
periods that were not 16 mux cycles, and the mux bench found no unrotated divided period. Its rotation run showed
every divided period at 8 mux cycles (1989 ps) and no tc pulse at all.

A deck of phase_mux and div16 on kit-driven phases at 4 GHz (the mux synchroniser deck with the counter's
outputs saved) showed why. b0z, b1z and b2z toggled every 2, 4 and 8 mux cycles, and b3z every 8 as well. b2z,
the clock of bit 3, sagged from 0.66 V to 0.48 V during its high phase, and b3z sat at 0.45 V. Each TSPC output
stage had its data device next to z and the clocked device at the foot. While the clock is low, y precharges
high, the data device turns on and z shares its charge with the stack node below it; with the stack node's wire
load doubled, z fell to 72 % of the supply, and a clock at that level let bit 3 toggle on both edges.

Fix: in all four output stages the clocked device sits next to z and the data device at the foot, so the stack
node is cut off from z while the clock is low. In the same deck the counter then divides by 16 at tt, ss and ff
with wfac 1 and 2, and the outputs hold within 2 % of the supply before each falling edge.

The case is kept as two rows of the project's configuration, `divider_ratio_wire_load` and
`divider_tc_wire_load`, read from the divider bench with wfac = 2 at every corner. On the old cell that bench read
6 of 6 divided periods at 8 mux cycles at ss (and 66 % of the supply as the lowest high level); on the mended cell
0 of 3, with 98.6 %. The old stack order is a planted fault (tests/faults/div16_stack_order.patch) that the first
row must catch.

phase_mux's enable flops have the same output stage. There the sag at ss with wfac = 2 is the evaluation dip, not
the precharge: the unselected flops' z fell to 0.30 V with the old order and to 0.27 V with the clocked device
next to z, and the enables they drive rose to 0.08 and 0.11 V. The mux cell was left as it was; the mux and loop
benches at wfac = 2 judge it (doc/wire_load.md).
