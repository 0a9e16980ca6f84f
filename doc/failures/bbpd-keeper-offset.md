# bbpd: keeper moved the decision offset to 16 ps

With the keeper in place, the flip moved from about 6 ps to 15.7 ps of div delay at tt, because the evaluating stack must now overpower the keeper before the stack gate falls. In lock this would leave the divider edge 16 ps behind ref, a large part of the 40 ps lock window.

We widened the evaluating stack from three to five fins and delayed div by two small inverters ahead of the flop. The offset at tt is now 0.3 ps with no measurable hysteresis between the falling and rising ramps.
