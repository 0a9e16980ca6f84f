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

With the idle loads the ff phase run still stopped, at 1.026 ns at trtol 1 and 1.031 ns at trtol 7, with
"timestep too small" and no node named (signoff sim of the loop bench at ff, commit 67bf349). A copy of that
deck cut at 1.1 ns stopped the same way with gear integration and with tighter abstol and vntol, and ran through
with a 1 ps or 2 ps largest step or with a small capacitor on each inner node of the stacks. The kit's cards set
cfs = cfd = 0 and give no junction area, so an inner node of a stack holds only gate overlap while all five
gates are off. Each shared diffusion now carries an estimated 0.02 fF (scaled by cfac, not by wfac, because it
is no wire). The bbpd bench reads an early delay of 851 to 861, 1141 to 1156 and 674 to 681 ps at tt, ss and ff
and an offset of 0.61, -0.79 and 1.52 ps (commit 2f224c4, schematic), within a few picoseconds of the cell
without them.
