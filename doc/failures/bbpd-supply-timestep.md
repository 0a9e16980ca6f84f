# bbpd and moncount: transient stopped at the supply node

Long transients with the 0.25 ohm and 200 pF supply stopped with "timestep too small, trouble with node vdd", 20 to 40 ps after a ref edge and at a time that moved with the cell sizes. Tightening the tolerances to reltol=1e-4 and vntol=1e-7 (with KLU) let the tt and ss runs finish, but at ff the detector's coarse ramp still stopped at 5.03 ns and the counter at 10.4 ns, always at a source edge.

The stop stayed at the same time point with a larger Newton iteration limit, gmin, a trap damping factor, rshunt, a looser abstol, the sparse solver in place of KLU or a 1 milliohm supply resistor. It still came, at other times, with a 2 pF decoupling capacitor, with the kit cells' parasitic capacitors removed and with resistive drivers in place of the kit buffers, and with an ideal supply the trouble node became the kit buffer's gate. So neither the supply network nor the kit drivers are the cause. A fixed 2.5 ps step passed one ramp with vntol=1e-7 and stopped at 9 ns without it.

The step was set by tmax alone. The default chgtol of 10 fC is far above the charge of any node in these cells (about 0.1 fC), so the truncation error never shortened the step at an edge, and a step that landed across a fast ff edge left Newton without a solution at any smaller step. We now set chgtol so that the truncation error sets the step at every edge:

| bench | options | tmax | CPU a corner |
|---|---|---|---|
| bbpd | reltol=1e-4 chgtol=1e-17 | 20 ps | 32 to 45 s |
| moncount | reltol=1e-4 chgtol=1e-16 | 10 ps | 100 to 113 s |

The counter needs reltol=1e-4 as well: with the default reltol it stopped at 9.1 ns at ff. At chgtol=1e-17 and a 5 ps tmax the old 170 ns counter run took 734 CPU seconds, so its windows are now 24 and 41 edges, and the clock runs at 1 GHz during the 64 ns hold.

The kit cells also failed their operating point, depending on the order of the netlist lines. Their extraction holds resistors down to 10 micro-ohm, which we raise to 1 ohm when the cells are converted for the bench, and the benches start from uic so that no operating point is solved.

The arbiter detector (doc/blocks.md) runs to the end at ff with every wire load doubled, where the first
detector stopped at node vdd after 93 ns, with the same options and tmax.
