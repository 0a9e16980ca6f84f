mux rotation steps, divider edges and enables of the dco, phase_mux and div16 at full depth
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

* ENABLE, RESET AND CODES
* Each source holds the complement of its pin, because the kit driver is an inverter.
ven en_source 0 pwl(0 {vdd} {t_en} {vdd} {t_en+20p} 0)
vrst rst_source 0 pwl(0 {vdd} {t_rst} {vdd} {t_rst+20p} 0)
vcoarse0 coarse0_source 0 {(1-coarse0)*vdd}
vcoarse1 coarse1_source 0 {(1-coarse1)*vdd}
vcoarse2 coarse2_source 0 {(1-coarse2)*vdd}
vcoarse3 coarse3_source 0 {(1-coarse3)*vdd}
vcoarse4 coarse4_source 0 {(1-coarse4)*vdd}
vcoarse5 coarse5_source 0 {(1-coarse5)*vdd}
vfine0 fine0_source 0 {(1-fine0)*vdd}
vfine1 fine1_source 0 {(1-fine1)*vdd}
vfine2 fine2_source 0 {(1-fine2)*vdd}
vfine3 fine3_source 0 {(1-fine3)*vdd}
vfine4 fine4_source 0 {(1-fine4)*vdd}
vfine5 fine5_source 0 {(1-fine5)*vdd}
vfine6 fine6_source 0 {(1-fine6)*vdd}
xdrive_en 0 bench en_source en INVx1_ASAP7_75t_R
xdrive_rst 0 bench rst_source rst_n INVx1_ASAP7_75t_R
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
crst rst_n 0 {0.5f*wfac*cfac}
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

* OSCILLATOR, MUX AND DIVIDER
xdco vdd 0 en coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 fine4 fine5 fine6
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 dco
xmux vdd 0 rst_n ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 rot tc mux_out phase_mux
xdiv vdd 0 rst_n mux_out div tc div16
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
cmux mux_out 0 {0.5f*wfac*cfac}
cdiv div 0 {0.5f*wfac*cfac}
ctc tc 0 {0.5f*wfac*cfac}
crot rot 0 {0.5f*wfac*cfac}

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

* DETECTOR INPUT
xdetector 0 bench div detector_input INVx1_ASAP7_75t_R

* ROTATION REQUESTS
* A first-order delta-sigma at density 0.8 carries in four reference cycles out of five. div stands in for the
* locked reference, so a five-flop ring clocked by div gives the same sequence and rot moves just after div rises.
* ring0 to ring4 set the accumulator phase of the first request. go is retimed by div too, so the first request is
* no closer to the sampling edge than the others.
adiv [div go_source] [div_digital go] sample
aring0 carry4 div_digital null null carry0 null carry_start0
aring1 carry0 div_digital null null carry1 null carry_start1
aring2 carry1 div_digital null null carry2 null carry_start2
aring3 carry2 div_digital null null carry3 null carry_start3
aring4 carry3 div_digital null null carry4 null carry_start4
agate go div_digital null null go_synced null carry_zero
arequest [carry0 go_synced] request both
adrive [request] [rot_source] drive
vgo go_source 0 pwl(0 0 {t_go} 0 {t_go+20p} {vdd})
xdrive_rot 0 bench rot_source rot BUFx2_ASAP7_75t_R
.model sample adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
.model carry_start0 d_dff(clk_delay=40p set_delay=40p reset_delay=40p ic={ring0} rise_delay=1p fall_delay=1p
+ data_load=0 clk_load=0 set_load=0 reset_load=0)
.model carry_start1 d_dff(clk_delay=40p set_delay=40p reset_delay=40p ic={ring1} rise_delay=1p fall_delay=1p
+ data_load=0 clk_load=0 set_load=0 reset_load=0)
.model carry_start2 d_dff(clk_delay=40p set_delay=40p reset_delay=40p ic={ring2} rise_delay=1p fall_delay=1p
+ data_load=0 clk_load=0 set_load=0 reset_load=0)
.model carry_start3 d_dff(clk_delay=40p set_delay=40p reset_delay=40p ic={ring3} rise_delay=1p fall_delay=1p
+ data_load=0 clk_load=0 set_load=0 reset_load=0)
.model carry_start4 d_dff(clk_delay=40p set_delay=40p reset_delay=40p ic={ring4} rise_delay=1p fall_delay=1p
+ data_load=0 clk_load=0 set_load=0 reset_load=0)
.model carry_zero d_dff(clk_delay=40p set_delay=40p reset_delay=40p ic=0 rise_delay=1p fall_delay=1p
+ data_load=0 clk_load=0 set_load=0 reset_load=0)
.model both d_and(rise_delay=1p fall_delay=1p input_load=0)
.model drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p input_load=0)

* The switched capacitors' floating plates have no DC path, so the run starts from uic with en low.
.tran {step} {stop} 0 {step} uic

.control
save v(mux_out) v(div) v(xmux.en0) v(xmux.en1) v(xmux.en2) v(xmux.en3) v(xmux.en4) v(xmux.en5) v(xmux.en6)
+ v(xmux.en7) v(xmux.en8) v(xmux.en9)
run
wrdata mux.dat v(mux_out) v(div) v(xmux.en0) v(xmux.en1) v(xmux.en2) v(xmux.en3) v(xmux.en4) v(xmux.en5)
+ v(xmux.en6) v(xmux.en7) v(xmux.en8) v(xmux.en9)
.endc
.end
