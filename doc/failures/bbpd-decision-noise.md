# bbpd: decisions scattered by 1 ps of simulator edge noise

On the 0.1 ps fine ramps, a few decisions up to 0.8 ps from the flip came out on the wrong side, so the decision sequence did not change exactly once and the first offset search refused it. The circuit is deterministic, so the scatter comes from the varying time step around the edges, and it also shows as about 0.1 ps of error on edge times read back by interpolation.

The flip is now the threshold that misclassifies the fewest decisions, the fine ramps use the programmed offsets plus the driver skew measured on the coarse ramp, and the bench prints the width of the mixed band (1.2 ps at tt) next to the offset.
