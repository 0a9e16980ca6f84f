# bbpd and moncount: transient stopped at the supply node

Long transients with the 0.25 ohm and 200 pF supply stopped with "timestep too small, trouble with node vdd", always 20 to 40 ps after a ref edge and at a time that moved with the cell sizes. Raising the Newton iteration limit did not help. Tightening the tolerances to reltol=1e-4 and vntol=1e-7 (with KLU) let every run finish, so both decks set them.

The kit cells also failed their operating point, depending on the order of the netlist lines. Their extraction holds resistors down to 10 micro-ohm, which we raise to 1 ohm when the cells are converted for the bench, and the benches start from uic so that no operating point is solved.
