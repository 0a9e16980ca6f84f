# Model: noise operating point with the varactor banks

With the banks as pmos_lvt varactors (gate on a phase, source and drain on a driven code line), the model bench
stopped in its noise run at tt (uncommitted tree of branch model on fecc483, schematic). The first bias point's
`op` reached its operating point only by source stepping, and the operating point of the `.noise` that followed
failed in dynamic gmin, true gmin and source stepping, after which ngspice's transient operating point ran for
minutes. At ss every point was solved, but singular-matrix warnings came during true gmin stepping too, which
the log check did not accept.

Every BSIM-CMG device in the kit carries internal source and drain nodes tied to its terminals through about
1 mOhm (rshs = rshd = 0), about 1e3 S a fin. The varactors hold most of them, on code lines whose only other DC
path is their driver, and the first Newton steps meet singular pivots there. Plain Newton and both gmin
steppings fail at most bias points, and only source stepping, which starts at zero supply, reaches the
operating point. At the first tt point it did so from the zero state in every variant we tried, while its
second run from the solution that the separate `op` left in the circuit is marginal. That second run failed
as it stood and with abstol = 1e-10, and passed with a .nodeset of every code line or with pivtol = 1e-20 and
pivrel = 1e-6. Without the separate `op`, the `.noise` run's own source stepping solved the point. None of these
variants removed the warnings.

Every bias point starting from a reset circuit (`reset`, then the phase levels, then `.noise`) was not enough:
at tt the fourth point failed source stepping too. A .nodeset of the DCO's 43 nets (code lines, decoder and
stack nodes, enable buffers) at the levels of the first point's solution then carried that deck past the
fourth point through source stepping (four points with the stack nodes set and six without them, when we
stopped the two runs).

Change: the kick run also writes every net of the DCO (the bench reads their names from the cell's netlist),
and each bias point runs in a deck of its own, which starts from a .nodeset of every net at its level in the
kick run at that instant. `.noise` finds the operating point, with no separate `op`. The log check accepts a
singular-matrix warning only when the stepping after it completes (dynamic gmin, true gmin or source
stepping). A warning followed by a failed source stepping or a transient operating point still fails, and so
does one left at the end of the log. The cell needs no change for this.
