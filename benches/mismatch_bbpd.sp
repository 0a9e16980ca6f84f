mismatch bench detector stage, one detector on a ramp of the divider edge
.include header.spice
.include params.spice
.include kit.spice
.include cells.spice
* Trapezoidal steps stopped with "timestep too small" on the supply node as the retiming chain switched, in 5 of
* 23 whole cells at tt and 2 of 6 at ff. Gear steps ran those decks through at about a third more time points.
.option klu reltol=1e-4 chgtol=1e-16 method=gear

* SUPPLIES
vbench bench 0 {vdd}
vsupply supply 0 {vdd}
rsupply supply vdd 0.25
cdecouple vdd 0 200p
.ic v(vdd)={vdd}

* REFERENCE AND DIVIDER EDGES
* divider.spice places each divider rise at its own offset from the reference rise of its cycle.
vref ref_source 0 pulse(0 {vdd} {ref_delay} 20p 20p {ref_period/2-20p} {ref_period})
.include divider.spice
xdrive_ref 0 bench ref_source ref BUFx2_ASAP7_75t_R
xdrive_div 0 bench div_source div BUFx2_ASAP7_75t_R
cref ref 0 {0.5f*wfac*cfac}
cdiv div 0 {0.5f*wfac*cfac}

* DETECTOR
* cells.spice holds the nominal bbpd or one seed's copy of it, with its decision core as bbpd_core. detector.spice
* places either, the whole cell with the logic's input on its output.
.include detector.spice
.save v(ref) v(div) v(decision)

* The default chgtol leaves only tmax to set the step, so a step can land across a fast edge. At 0.1 fC the
* truncation error shortens the step at every edge, and a long tmax spans the quiet part of each cycle.
.tran {step} {stop} 0 {tmax} uic

.control
run
wrdata detector.dat v(ref) v(div) v(decision)
.endc
.end
