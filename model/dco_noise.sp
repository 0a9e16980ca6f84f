dco device noise at bias points along the cycle
.include header.spice
.include params.spice
.include kit.spice
.include cells.spice

* SUPPLIES
vbench bench 0 {vdd}
vsupply supply 0 {vdd}
rsupply supply vdd 0.25
cdecouple vdd 0 200p

* ENABLE AND CODES
ven en_source 0 0
.include codes.spice
xdrive_en 0 bench en_source en INVx1_ASAP7_75t_R
cen en 0 {0.5f*wfac*cfac}

* OSCILLATOR
xdco vdd 0 en coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 fine4 fine5 fine6
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 dco
.include loads.spice

* BIAS POINT
* Each phase is held at its value at one instant of the cycle through a noiseless 1 ohm sense resistor, so
* the voltage across rsense0 is the noise current that the devices on ph0 deliver at that bias point.
* The shunt on every node and the larger gmin are kept from the switched-capacitor bank, whose plates had no
* DC path. Their noise is 1e-29 A^2/Hz, far below that of the devices.
.include hold.spice
.option rshunt=1e9 gmin=1e-9

* STARTING GUESS

.control
* BIAS POINT COMMANDS
.endc
.end
