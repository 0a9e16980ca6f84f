# phase_mux: synchroniser left at a mid level

The two rot synchroniser flops were plain TSPC flops. A TSPC flop has no regeneration, so a rot edge that arrives
as tc rises freezes the first stage at a mid level, and the later stages only pass it on. At ss a rot edge at the
critical point left sync1 at 0.34 V for the whole of tc high. sync2 then sampled a mid level, and the shift pulse
behind it could be read as a 1 by one enable flop and as a 0 by its neighbour. The pointer is then left with no
enable, and it never recovers because each next enable is a copy of an existing one.

Both flops are now sense-amplifier flops: a precharged sense amplifier with a cross-coupled pair, followed by an
SR latch of NAND gates that holds its old value until one side has fallen. A sweep of the rot edge through the tc
window at ss, down to 2.4 fs either side of the critical point, found one enable after every tc cycle in all 20
runs. The decision comes at most 83 ps after tc rises (48 ps away from the critical point), and sync1 was never
more than 0.07 % of vdd from a rail when sync2 sampled it (schematic). The mux grew from 343 to 360 transistors.
