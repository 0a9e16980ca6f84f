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

## Cause and fix

Two things put the feed-forward ahead of the rotation:

- The modulator restarted from 0, so at A = 800 its first carry came one edge after it took A, while the fine
  code had already dropped.
- The phase_mux cell samples rot as tc rises and shortens the divided period after the one in which rot was set
  (doc/phase_mux.md). The behavioural mux took rot within the same period, so the model showed one cycle of
  step (about 20 ps) where the transistors showed two (24.0 and 43.4 ps in the tt run above).

The logic now restarts the modulator at 500, half its modulus, so the first carry comes on the edge after
A = AMAX, and the pi filter takes A through one more flop, so the fine code drops on the next edge, in the
divided period that the first rotation shortens. The behavioural mux samples rot on tc as the cell does. The
Icarus hold-entry test checks both edges, and the Verilator bench's mux shortens the period after rot.

Model replays of `signoff sim` runs of loop_spread at tt and ss made before the fix (schematic, loop deck at
trtol 7), with those runs' writes, codes and gains:

| replay | phase error from closing to the last edge (ps) |
|---|---|
| tt, old logic, old mux model | -10.3 -11.0 -7.7 -4.3 -0.8 23.5 21.3 13.7 7.5 -0.3 15.7 15.0 |
| tt, old logic, mux model with the cell's timing | -10.3 -11.0 -7.7 -4.3 -0.8 23.5 46.5 38.7 32.5 25.0 15.7 33.3 |
| tt, transistors, old logic | -10.4 -10.7 -7.1 -3.0 0.8 24.0 43.4 36.9 27.9 21.4 13.8 30.8 |
| tt, new logic, mux model with the cell's timing | -10.3 -11.0 -7.7 -4.3 -0.8 2.7 1.8 -5.7 11.8 10.7 3.2 -4.2 |
| ss, new logic, mux model with the cell's timing | -10.1 -11.5 -8.5 -5.2 -1.7 1.5 -1.0 -7.8 15.0 13.0 5.9 -3.2 |

In the CI run of commit e70b5d4, with the fix, loop_spread locked at tt, ss and ff. The phase error at the edges
after hold entry was 5.0, -2.1, -9.7, 15.0, 14.1, 6.8 and 0.2 ps at tt, the last error -2.5 ps at ss and 2.0 ps at
ff, the largest 15.0, 12.3 and 17.2 ps, with three decision reversals at each corner.

What remains is the modulator's own pattern. At A = 800 one cycle in five has no rotation, so the divider
swings by about 20 ps over five cycles, and the last-error check under 5 ps holds only at some edges of it.
