# Model: noise log naming two singular nodes

In the CI run of 5f5168a the planted fault dco_unit_decade (the DCO's fine unit capacitors a decade low) was not
counted as caught. At tt and ss the model bench printed locked = 0 with cal_fail = 1, but at ff it stopped in its
noise run: "singular matrix: check nodes n.xdco.nsunit3a_4#t and n.xdco.nsfine3b_6#di". That log held only the
warnings that gmin stepping clears on the way to every bias point, and all ten noise spectra were written. The
bench accepts those warnings, but its pattern knew only ngspice's one-node form ("check node X"), not the
two-node form that this netlist drew.

Change: the pattern takes "check node X" and "check nodes X and Y" alike; a singular matrix outside a completed
gmin or source stepping still fails. The same log of the fault run at ff is accepted now, with the rest of that
run not made again before the next CI run. The model at ff with every wire load doubled stops on another
complaint (a step that gmin stepping did not clear), which this change does not touch.
