# Model: no operating point for the noise bias points

The noise budget holds the ten phases at their voltages at one instant of the cycle and runs .op and .noise there. The operating point failed at every bias point, through gmin stepping, source stepping and the transient operating point, which then ran for minutes. The plates of the switched capacitors have no DC path.

Every node now gets a 1 Gohm shunt (rshunt) and gmin is raised to 1e-9 S. Dynamic gmin stepping then completes at every point. The shunts add about 1.6e-29 A^2/Hz a node, against 1e-22 A^2/Hz of device noise on ph0. ngspice still prints singular-matrix warnings for floating plates and for internal nodes of off switches while it steps gmin. The bench accepts those warnings only inside a gmin stepping that completes, and it fails on anything else in the log or on a missing noise file.
