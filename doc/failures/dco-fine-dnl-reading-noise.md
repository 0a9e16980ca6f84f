# dco: fine DNL lost in the reading noise of a small LSB

The first varactor fine bank had units of 8 fins on every phase and an LSB of 5 fins, a step of 0.82 MHz at tt and
0.71 MHz at ff. The dco bench read a weight DNL of 0.46 LSB at tt and 1.30 LSB at ff, while the boundary codes
gave 0.27 and 0.25 LSB (dco bench, schematic, commit fbbb19d). At ff the four LSB weights came out 1.25, 1.13, 1.04
and 1.00 LSB.

The cause is the reading, not the bank. One-period readings of the same code in the sweep deck vary by about
60 kHz (15 ppm at 4 GHz), and two passes over the same codes in one run gave weight DNLs of 0.65 and 0.21 LSB at
tt. The weight law adds the errors of up to five readings, so a step of 0.8 MHz leaves little room under 0.5 LSB.

We doubled the fine unit to 16 fins and the LSB to 10 fins in all. The step is now 1.63 MHz at tt, and the DNL reads
0.09, 0.11 and 0.15 LSB at tt, ss and ff (dco bench, schematic, tree of commit 890dc42). The fine range grew to
4.2 to 4.6 coarse steps, which only widens the band overlap.
