# Hold mode on transistors: the divider steps back at hold entry

In `loop_spread` the loop closes with the divider 10 ps ahead, and CTRL.hold is written two cycles later. The
feed-forward lowers the fine code by A·FF_GAIN (13.6 codes at tt) on the edge where A reaches A_max, while the
first rotation reaches the divider a cycle or more later, after the modulator's register, the mux's two
synchroniser flops and the next tc. Until then the DCO runs 5000 ppm slow with nothing to shorten the divided
period, and the divider falls about 20 ps behind the reference for every such cycle.

In the tt run (schematic, loop_spread at tt with the preset retaken from the phase run) the phase error was
-10.2, -10.7, -6.5, -1.7 and 2.7 ps up to hold entry, then 32.4 and 57.5 ps, stayed near 57 ps, and was 80.0 ps
at the last edge. The model replay with the same writes showed the same step (-10.8 to 18.0 ps at hold entry,
then 21.8 ps), so the cause is in the sequence and not in a block. The window (±40 ps), the reversals (one)
and the last error failed, and loop_spread.locked was 0. The count (175 against 175.5) and the divided periods
were met.

The ΔΣ rotation also moves the divider by design. At density 0.8 one cycle in five has no rotation, so the
phase error at the detector swings by about 25 ps from cycle to cycle in hold (the last step above, 56.5 to
80.0 ps, is such a cycle). The last-error check under 5 ps can then be met only at some edges of the pattern.

Not fixed here. The feed-forward would have to reach the fine code in the cycle in which the first rotation
reaches the divider, which is a change in the logic.
