# bbpd: decisions scattered by 1 ps of simulator edge noise

On the 0.1 ps fine ramps, a few decisions up to 0.8 ps from the flip came out on the wrong side, so the decision sequence did not change exactly once and the first offset search refused it. The circuit is deterministic, so the scatter comes from the varying time step around the edges, and it also shows as about 0.1 ps of error on edge times read back by interpolation.

The flip is now the threshold that misclassifies the fewest decisions, the fine ramps use the programmed offsets plus the driver skew measured on the coarse ramp, and the bench prints the width of the mixed band (1.2 ps at tt) next to the offset.

Since the truncation error sets the step at every edge (chgtol=1e-17, see the note on the supply time step), the mixed band is 0 at tt, ss and ff. The offset at tt moved from 0.34 ps with the fixed 5 ps step to 0.81 ps, and a check run at chgtol=1e-18 gave the same 0.807 ps, so the earlier figure carried the step's error.
