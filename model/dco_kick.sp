dco impulse sensitivity from charge kicks into ph0
.include header.spice
.include params.spice
.include kit.spice
.include cells.spice
.option klu reltol=1e-4

* SUPPLIES
vbench bench 0 {vdd}
vsupply supply 0 {vdd}
rsupply supply vdd 0.25
cdecouple vdd 0 200p

* ENABLE AND CODES
* Every code pin is held by a kit inverter from a static level, en rises once.
ven en_source 0 pwl(0 {vdd} {enable} {vdd} {enable+20p} 0)
.include codes.spice
xdrive_en 0 bench en_source en INVx1_ASAP7_75t_R
cen en 0 {0.5f*wfac*cfac}

* OSCILLATOR
xdco vdd 0 en coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 fine4 fine5 fine6
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 dco
.include loads.spice

* KICKS
* Short triangles of current into ph0, each of the same small charge.
.include kicks.spice

.tran {step} {stop} 0 {step} uic

.control
run
wrdata kick.dat v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9)
* STATE COMMANDS
.endc
.end
