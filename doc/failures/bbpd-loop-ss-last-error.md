# Loop at ss with the arbiter detector: last phase error over 5 ps

With the arbiter detector in the core, `signoff sim signoff/hubrotor.toml loop --corner ss` (schematic, commit
da4b645 for the cells, band 59, fine gain 2.44 MHz, preset 674 ppm fast) corrected the 10 ps step with three
decision reversals, but its last phase error was 6.4 ps against the 5 ps of the lock rule, so loop.locked was 0.
The edge count, every divided period, the ±40 ps window and every filter step were met. The phase error at the
thirteen edges of the window was -10.2, -10.2, -4.8, -1.6, 4.0, 2.6, 0.7, -1.3, -3.3, -5.2, -2.4, 0.6 and
6.4 ps. The model replayed from the same codes and gains, whose detector is ideal, ended at 5.25 ps, so it would
miss the rule as well. The phase-step figure between the two runs is 12.7 %.

The last edge falls near a turn of the bang-bang limit cycle, as in the earlier misses at tt and ss
(loop-limit-cycle-ss.md). For comparison the same tree with the first detector's cell (an export of commit
3504ef7 with cells/bbpd.sp of fbf5b6e) locked at ss with a last error of -1.2 ps, from -10.3, -10.4, -5.0,
-1.8, 3.9, 7.3, 8.0, 6.2, 4.3, -0.1, -2.1, -4.0 and -1.2 ps, but its phase-step figure was 43.6 % against 20, and
its model replay ended at -2.5 ps. The detector's offset (-0.48 ps for the first cell at ss, 0.005 ps now) and
its supply current move the fitted start by about 2 ppm, and that is enough to move where the window ends on the
cycle. At tt the arbiter build locked with a last error of -2.0 ps.

Not mended here. Moving the detector's offset to place the last edge would only tune the check, so the detector
is left symmetric, and the fix stays with the lock rule and the loop's decision delay.
