# bbpd: decision latch missed slow ties and held the last decision

The first arbiter detector captured the grant in a latch of two one-fin keeper inverters, set through clocked
three-fin stacks, with a capture window of 31 ps (five minimum inverters). On the rising fine ramp at tt every
decision read early, even 0.1 ps past the flip that the falling ramp found, so the flip search refused the ramp.

Near a tie the arbiter resolves slowly: the grant came 26 ps after the later input edge at 2 ps of offset, 41 ps
at 0.2 ps and 63 ps at 0 ps, while the window closed at 59 ps. The latch also needed about 20 ps to flip, because
its rising node was pulled up only by a one-fin keeper. A decision that did not flip before the window closed
kept the last one, which is hysteresis.

The latch is now a NAND latch set through NAND gates from the grant and the window, so neither side fights a
keeper, and the window's five inverters have 50 nm channels (61 ps at tt). The flip then lies within 0.1 ps on
both ramps at tt, ss and ff.
