bbpd decision offset and resolution on a slow phase ramp
.include header.spice
.include params.spice
.include kit.spice
.include cells.spice
.option klu reltol=1e-4 vntol=1e-7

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

.tran {step} {cycles*ref_period} 0 {step} uic

.control
run
wrdata bbpd.dat v(ref) v(div) v(early) v(xdetector.sampled)
.endc
.end
