# dco: no operating point with floating capacitor plates

The first bank put a pmos switch between the two floating plates of each element, with the gate on the code. The operating point failed at every code, and with rshunt added it converged with every plate at ground, where a pmos with its gate low cannot conduct. The plates have no DC path except gate leakage, so their level is set by history, and a pmos switch needs them near vdd.

We changed every switch to an nmos with its gate on an internal code inverter. The plates now settle near vss, which is where leakage takes them in silicon and where the switch has its full gate drive. The benches start from uic with en low, and solve no operating point.
