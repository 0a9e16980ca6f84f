# Detector retiming chain: a gate load with its drain on the rail stopped the ff loop

The first retiming chain on 20 nm gates loaded each of its three inverters with a 32-fin MOS gate whose
drain, source and bulk were all tied to one rail. On the bbpd bench it read an early delay of 0.87, 1.15 and
0.70 ns after ref at tt, ss and ff, but the loop bench at ff and loop_spread at ff stopped in the phase run
at 1.026 ns with "timestep too small", naming the drain node of one such load (`xpd.n40#di`) as singular.
With drain and source on the same rail the device's internal drain node has no DC path of its own in the
BSIM-CMG card, and the matrix loses rank as soon as the step shrinks around an edge.

The loads are now idle 24-fin inverters (N39 to N44), each input on the chain's node and its output on a
node of its own (retime_load1 to retime_load3) with a wire capacitor, so every internal node has a
conducting path. The bbpd bench reads an early delay of 855, 1146 and 677 ps at tt, ss and ff, an offset of
0.58, -0.83 and 1.49 ps and resolve_ok at every corner (signoff sim of the bbpd bench, commit 8cee498,
schematic).

With the idle loads the ff phase run still stopped, at the first ref edge, on the stacks' inner nodes
(doc/failures/loop-ff-retime-stack-step.md).
