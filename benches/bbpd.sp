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
* The divider period differs from the reference by div_step, so the edge offset moves by div_step every cycle.
vref ref_source 0 pulse(0 {vdd} {ref_delay} 20p 20p {ref_period/2-20p} {ref_period})
vdiv div_source 0 pulse(0 {vdd} {ref_delay+div_start} 20p 20p {ref_period/2-20p} {ref_period+div_step})
xdrive_ref 0 bench ref_source ref BUFx2_ASAP7_75t_R
xdrive_div 0 bench div_source div BUFx2_ASAP7_75t_R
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
