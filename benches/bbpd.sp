bbpd decision offset and resolution on a slow phase ramp
.include header.spice
.include params.spice
.include kit.spice
.include cells.spice
.option klu reltol=1e-4 chgtol=1e-17

* SUPPLIES
vbench bench 0 {vdd}
vsupply supply 0 {vdd}
rsupply supply vdd 0.25
cdecouple vdd 0 200p

* REFERENCE AND DIVIDER EDGES
* drivers.spice holds the sources, whose divider period differs from the reference by div_step, so the edge
* offset moves by div_step every cycle. They drive the pins through kit buffers, or straight with set edges.
.include drivers.spice
cref ref 0 {0.5f*wfac*cfac}
cdiv div 0 {0.5f*wfac*cfac}

* DETECTOR AND LOGIC INPUT
xdetector vdd 0 ref div early bbpd
cearly early 0 {0.5f*wfac*cfac}
xlogic 0 bench early logic_input INVx1_ASAP7_75t_R

* The default chgtol of 10 fC is more than any node here holds, so only tmax would set the step, and a fixed
* step that lands across a fast edge at ff stalls Newton. At 10 aC the truncation error shortens the step at
* every edge, and tmax only spans the quiet part of the cycle.
.tran {step} {cycles*ref_period} 0 {tmax} uic

.control
run
wrdata bbpd.dat v(ref) v(div) v(early) v(xdetector.sampled) v(xdetector.retime_clock)
.endc
.end
