mismatch bench detector stage, one detector a seed on its own ramp of the divider edge
.include header.spice
.include params.spice
.include kit.spice
.include cells.spice
.option klu reltol=1e-4 chgtol=1e-16

* SUPPLIES
vbench bench 0 {vdd}

* REFERENCE
* Every stage buffers this source through its own kit buffer.
vref ref_source 0 pulse(0 {vdd} {ref_delay} 20p 20p {ref_period/2-20p} {ref_period})

* STAGES
* The divider sources differ in period from the reference by their ramp step. Each stage has its own supply
* and decoupling, its own level-shifted divider source, kit drivers for ref and div, one detector copy and the
* logic's input.
.include stages.spice

* The default chgtol leaves only tmax to set the step, so a step can land across a fast edge. At 0.1 fC the
* truncation error shortens the step at every edge, and a long tmax spans the quiet part of each cycle.
.tran {step} {stop} 0 {tmax} uic

.control
set wr_vecnames
set wr_singlescale
run
wrdata stages.dat all
echo stages_done = 1
.endc
.end
