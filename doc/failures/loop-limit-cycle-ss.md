# Loop on transistors at ss: last phase error over 5 ps

The `loop` run at ss (schematic, band 60, fine gain 2.52 MHz, preset retaken from the phase run) corrected
the 10 ps phase error and showed two decision reversals, but the bang-bang limit cycle carried the last edge past the
5 ps bound. The phase error at the eleven edges of the window was -10.3, -10.2, -7.5, -4.6, 0.7, 4.0, 2.4,
0.6, -1.2, -2.9 and -7.0 ps. The window, count, periods and filter steps were met, and loop.locked was 0.

The logic acts on the decision from edge n at edge n + 1, and the new code moves the divider from there on, so
the loop has two edges of delay. With the acquisition gains (1.19 LSB proportional, 0.06 LSB integral a
decision at ss) a code held across one cycle moved the divider by up to 4.1 ps, which is about the swing of the
limit cycle at each turn. At tt the same gains ended at -3.5 ps.

Not fixed. A smaller proportional gain shortens the swing but corrects the 10 ps phase error more slowly, and a
discrete-time check of the loop at fine gains of 0.75, 1.46 and 2.56 MHz and preset errors up to 150 ppm gave
cases with a single reversal in ten cycles at 2 and 2.5 MHz. The record is kept as a test case (ss_last_error.json).

## The same limit at tt

In the CI run of commit b5d3c5b (thermometer fine bank, band 43, fine gain 1.39 MHz, preset 626 ppm fast
before the phase run moved it) the tt run went from -10.5 ps to -1.4 ps with a single decision reversal in its
ten cycles, so loop.locked was 0 at tt as well; every other check was met. The earlier tt run on the binary fine
bank had made two. The gains trade the two checks against each other (a faster correction of the 10 ps error gives the
reversals, a slower one the last error), and ten cycles hold little more than one turn of the limit cycle.

## Twelve cycles

The `loop` window is now twelve reference cycles (loop_spread keeps eleven), and the loop deck runs at the fit's
trtol of 7 at tt and ss. In `signoff sim` runs of `loop` on the schematic:

| corner | reversals | phase error first / last / largest (ps) | locked |
|---|---|---|---|
| tt | 3 | -10.4 / 7.4 / 10.8 | 0 |
| ss | 2 | -10.2 / 0.7 / 11.6 | 1 |
| ff | 2 | -10.2 / 3.0 / 10.2 | 1 |

At tt the reversals are now met and the last edge falls at the far turn of the limit cycle, 7.4 ps out. With
the loop's two edges of delay, a code held over a cycle at 3 MHz a decision moves the divider about 3 ps, and
the limit cycle swings by roughly 2.5 such steps either way (7 to 8 ps), so the last-error bound of 5 ps is met
only at some edges of the cycle. A smaller proportional gain narrows the swing but leaves fewer than two
reversals in the window, as the discrete-time check above showed. This is the third recorded attempt at tt.
