divider phase_mux and div16 counting kit-driven phases at 4 GHz, no rotation
.include header.spice
.include params.spice
.include kit.spice
.include cells.spice
.option klu

* SUPPLIES
vbench bench 0 {vdd}
vsupply supply 0 {vdd}
rsupply supply vdd 0.25
cdecouple vdd 0 200p

* PHASES
* Kit inverters driven by sines 36 degrees apart stand in for the ring at 4 GHz, so that the divider's margin is
* judged at the loop's frequency whatever the corner's ring would run at. Sines rather than pulses, because pulse
* corners would force a time point every 12.5 ps.
vph0 ph0_source 0 sin({vdd/2} {vdd/2} {1/period} 0 0 {-36*0})
vph1 ph1_source 0 sin({vdd/2} {vdd/2} {1/period} 0 0 {-36*1})
vph2 ph2_source 0 sin({vdd/2} {vdd/2} {1/period} 0 0 {-36*2})
vph3 ph3_source 0 sin({vdd/2} {vdd/2} {1/period} 0 0 {-36*3})
vph4 ph4_source 0 sin({vdd/2} {vdd/2} {1/period} 0 0 {-36*4})
vph5 ph5_source 0 sin({vdd/2} {vdd/2} {1/period} 0 0 {-36*5})
vph6 ph6_source 0 sin({vdd/2} {vdd/2} {1/period} 0 0 {-36*6})
vph7 ph7_source 0 sin({vdd/2} {vdd/2} {1/period} 0 0 {-36*7})
vph8 ph8_source 0 sin({vdd/2} {vdd/2} {1/period} 0 0 {-36*8})
vph9 ph9_source 0 sin({vdd/2} {vdd/2} {1/period} 0 0 {-36*9})
xdrive_ph0 0 bench ph0_source ph0 INVx1_ASAP7_75t_R
xdrive_ph1 0 bench ph1_source ph1 INVx1_ASAP7_75t_R
xdrive_ph2 0 bench ph2_source ph2 INVx1_ASAP7_75t_R
xdrive_ph3 0 bench ph3_source ph3 INVx1_ASAP7_75t_R
xdrive_ph4 0 bench ph4_source ph4 INVx1_ASAP7_75t_R
xdrive_ph5 0 bench ph5_source ph5 INVx1_ASAP7_75t_R
xdrive_ph6 0 bench ph6_source ph6 INVx1_ASAP7_75t_R
xdrive_ph7 0 bench ph7_source ph7 INVx1_ASAP7_75t_R
xdrive_ph8 0 bench ph8_source ph8 INVx1_ASAP7_75t_R
xdrive_ph9 0 bench ph9_source ph9 INVx1_ASAP7_75t_R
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

* OTHER PHASE LOADS
* Every phase also carries the output buffer's input gate, or the dummy that matches it.
.subckt phase_load vdd vss in
n1 out in vss vss nmos_rvt l=20n nfin=2
n2 out in vdd vdd pmos_rvt l=20n nfin=2
c1 out vss {0.15f*wfac*cfac}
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

* RESET AND ROT
* rot is held low, so every divided period must be 16 mux cycles.
vrst rst_source 0 pwl(0 {vdd} {t_rst} {vdd} {t_rst+20p} 0)
xdrive_rst 0 bench rst_source rst_n INVx1_ASAP7_75t_R
xdrive_rot 0 bench bench rot INVx1_ASAP7_75t_R
crst rst_n 0 {0.5f*wfac*cfac}
crot rot 0 {0.5f*wfac*cfac}

* MUX AND DIVIDER
xmux vdd 0 rst_n ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 rot tc mux_out phase_mux
xdiv vdd 0 rst_n mux_out div tc div16
xdetector 0 bench div detector_input INVx1_ASAP7_75t_R
cmux mux_out 0 {0.5f*wfac*cfac}
cdiv div 0 {0.5f*wfac*cfac}
ctc tc 0 {0.5f*wfac*cfac}

.tran {step} {stop} 0 {step} uic

.control
save v(mux_out) v(div) v(tc) v(xdiv.b0z) v(xdiv.b1z) v(xdiv.b2z) v(xdiv.b3z)
run
wrdata divider.dat v(mux_out) v(div) v(tc) v(xdiv.b0z) v(xdiv.b1z) v(xdiv.b2z) v(xdiv.b3z)
.endc
.end
