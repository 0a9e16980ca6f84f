# Loop deck: a larger step while the DCO is stopped

The register writes take about ten reference cycles before the DCO starts, and at a 2.5 ps maximum step they
cost as many time points as the same time with the ring running. We let the step grow to 10 ps and 50 ps while
the DCO was stopped, with breakpoint sources forcing 2.5 ps around every reference edge and from the DCO's
enable on.

Every run stopped with "timestep too small, cause unrecorded" between 1.3 ns and 2.9 ns, in the static part of
the run, with and without a 1 TΩ shunt on every node. The cause was not found. The deck keeps a uniform 2.5 ps
maximum step, and the writes were cut to the five registers the warm start needs.
