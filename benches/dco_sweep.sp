dco frequency over the whole code range and start-up from en, with lumped phase loads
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
* The sources in codes.spice are inverted, because each pin is driven by a kit inverter.
.include codes.spice
xdrive_en 0 bench en_source en INVx1_ASAP7_75t_R
xdrive_coarse0 0 bench coarse0_source coarse0 INVx1_ASAP7_75t_R
xdrive_coarse1 0 bench coarse1_source coarse1 INVx1_ASAP7_75t_R
xdrive_coarse2 0 bench coarse2_source coarse2 INVx1_ASAP7_75t_R
xdrive_coarse3 0 bench coarse3_source coarse3 INVx1_ASAP7_75t_R
xdrive_coarse4 0 bench coarse4_source coarse4 INVx1_ASAP7_75t_R
xdrive_coarse5 0 bench coarse5_source coarse5 INVx1_ASAP7_75t_R
xdrive_fine0 0 bench fine0_source fine0 INVx1_ASAP7_75t_R
xdrive_fine1 0 bench fine1_source fine1 INVx1_ASAP7_75t_R
xdrive_fine2 0 bench fine2_source fine2 INVx1_ASAP7_75t_R
xdrive_fine3 0 bench fine3_source fine3 INVx1_ASAP7_75t_R
xdrive_fine4 0 bench fine4_source fine4 INVx1_ASAP7_75t_R
xdrive_fine5 0 bench fine5_source fine5 INVx1_ASAP7_75t_R
xdrive_fine6 0 bench fine6_source fine6 INVx1_ASAP7_75t_R
cen en 0 {0.5f*wfac*cfac}
ccoarse0 coarse0 0 {0.5f*wfac*cfac}
ccoarse1 coarse1 0 {0.5f*wfac*cfac}
ccoarse2 coarse2 0 {0.5f*wfac*cfac}
ccoarse3 coarse3 0 {0.5f*wfac*cfac}
ccoarse4 coarse4 0 {0.5f*wfac*cfac}
ccoarse5 coarse5 0 {0.5f*wfac*cfac}
cfine0 fine0 0 {0.5f*wfac*cfac}
cfine1 fine1 0 {0.5f*wfac*cfac}
cfine2 fine2 0 {0.5f*wfac*cfac}
cfine3 fine3 0 {0.5f*wfac*cfac}
cfine4 fine4 0 {0.5f*wfac*cfac}
cfine5 fine5 0 {0.5f*wfac*cfac}
cfine6 fine6 0 {0.5f*wfac*cfac}

* OSCILLATOR
xdco vdd 0 en coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 fine4 fine5 fine6
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 dco

* PHASE LOADS
* Each phase carries the gate area it sees in the core, lumped into two inverters: the two 2-fin gates of the
* buffer, counter and dummies, and the 11 fins of mux select and enable-flop clock gates. The core bench
* measures the difference that the running mux makes.
.subckt phase_load vdd vss in
N1 gates in vss vss nmos_rvt l=20n nfin=4
N2 gates in vdd vdd pmos_rvt l=20n nfin=4
N3 mux in vss vss nmos_lvt l=20n nfin=6
N4 mux in vdd vdd pmos_lvt l=20n nfin=5
C1 gates vss {0.15f*wfac*cfac}
C2 mux vss {0.15f*wfac*cfac}
.ends phase_load
xload0 vdd 0 ph0 phase_load
xload1 vdd 0 ph1 phase_load
xload2 vdd 0 ph2 phase_load
xload3 vdd 0 ph3 phase_load
xload4 vdd 0 ph4 phase_load
xload5 vdd 0 ph5 phase_load
xload6 vdd 0 ph6 phase_load
xload7 vdd 0 ph7 phase_load
xload8 vdd 0 ph8 phase_load
xload9 vdd 0 ph9 phase_load
cph0 ph0 0 {0.5f*wfac*cfac}
cph1 ph1 0 {0.5f*wfac*cfac}
cph2 ph2 0 {0.5f*wfac*cfac}
cph3 ph3 0 {0.5f*wfac*cfac}
cph4 ph4 0 {0.5f*wfac*cfac}
cph5 ph5 0 {0.5f*wfac*cfac}
cph6 ph6 0 {0.5f*wfac*cfac}
cph7 ph7 0 {0.5f*wfac*cfac}
cph8 ph8 0 {0.5f*wfac*cfac}
cph9 ph9 0 {0.5f*wfac*cfac}

* The floating plates of the switched capacitors have no DC path, so the run starts from uic with en low.
.ic v(vdd)={vdd}
.tran {step} {stop} 0 {step} uic

.control
save v(en) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) i(vsupply)
run
wrdata dco.dat v(en) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) i(vsupply)
.endc
.end
