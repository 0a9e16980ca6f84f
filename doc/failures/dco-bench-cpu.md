# dco bench: over its CPU budget

The dco bench should stay under 5 CPU minutes a corner. With the new fine bank and the core's own loads it takes
726 s at tt (final runs of the bench on the schematic, `signoff sim`; ss and ff in the DCO notes). At tt the four sweep
runs took 522 s for 81 ns of simulation and the core run 221 s for 14 ns.

Three things set the cost:

- The cell grew from 149 to 252 transistors, because every fine plate has its own switch and the decoder has
  seven gates. The sweep deck costs 6.5 CPU seconds per simulated nanosecond at a 2.5 ps step.
- The core deck holds 838 transistors and the kit drivers, and costs 16 CPU seconds per simulated nanosecond.
- The band table needs 128 codes, and each needs at least one period and 0.1 ns for the open plates to settle.

We cut what we could without losing a figure. Windows are one period of each phase (1.6 periods in the core,
1.1 in the sweep) instead of three, the segment lengths follow a band model of each process within 5 %, and the
band table runs on the lighter deck. A 5 ps step saved only a fifth and stopped the run (failure note "sweep stopped with timestep too small").
A sweep or core run that ngspice stops is run again at 1.5 ps, which costs several hundred seconds more at ff.

Not fixed. The remaining lever is fewer devices in the fine bank, for example one switch per element across the
pair with a single small pull-down, at the cost of a small load difference between the two phases of a pair.
