# Loop at full depth on transistors at ss: last phase error over 5 ps after the shorter delay

With the decision retimed about 0.9 ns after ref rises and the PI filter on the falling edge, the spread-off
windows locked at every corner with last errors of 0.17, 0.44 and 0.29 ps (tt, ss, ff), but `loop_spread` at ss
ended at 5.90 ps against the rule's 5 ps. Every other check was met (three reversals, largest error 14.7 ps, codes
consistent). tt and ff locked at 2.48 and -0.10 ps. Runs: `signoff sim ... loop_spread --corner C` on the
schematic of the tree of commit da3912a.

The errors after hold entry at ss were 6.4, -4.7, -9.9, 14.8, 13.3 and 6.0 ps. At a density of 0.8 the modulator
rotates on four of every five cycles, and the feed-forward delays the divider by 20 ps a cycle while each rotation
advances it by 25 ps, so the rotation residue alone is a staircase of -5, -10, +10, +5 and 0 ps on the edges of
the pattern. Net of it the error sits near +5.5 ps (4.8, 8.3, 6.0 ps on the last three edges). Four decisions in
five are late, so the proportional path alone holds the phase, which means the DCO sits about 0.6 Kp (1.8 MHz)
slow in hold. The integrator moves 0.06 LSB a decision and takes about 20 cycles to take that up, and the window
has nine after hold entry.

Attempts:

1. The 11-cycle window: last error 5.90 ps.
2. A 16-cycle window (same run otherwise): the errors repeat with the modulator's five-cycle pattern (15.2, 13.7
   and 6.4 ps on the last three edges), last error 6.34 ps. The offset does not decay inside a window the CI
   budget can hold.
3. FF_GAIN from the fitted fine law over the codes that hold uses, instead of the mean LSB: the code moved by
   about one LSB and the last error was 7.00 ps, so the fitted bit weights do not explain the offset. The change
   was taken out.

Not fixed. The last-error rule at full depth samples the residue staircase (±12.5 ps) wherever the window ends,
so a pass there also rests on where the window ends, as the spread-off rule did before the shorter delay. Two
changes are open: judge the last error net of the rotation residue that the logic's own rot and feed-forward
give, and measure the hold step on transistors before the locked run, as the product's calibration does with its
monitor, so that the window starts without the static offset. The rows lock_full_depth and jitter_full_depth at
ss stand in the pending list meanwhile.
