outbuf duty, edges and power with the DCO driving ph0 and ph5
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
* The kit drivers are inverters, so every source gives the opposite level.
ven en_source 0 pwl(0 {vdd} {enable} {vdd} {enable+20p} 0)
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
* As in the core, every phase carries two gates of the buffer's input size, real or dummy, and the phase
* mux. mux_input stands for the mux's gates on one phase (6 nmos and 5 pmos fins), the same on every phase.
.subckt mux_input vdd vss in
n1 out in vss vss nmos_lvt l=20n nfin=6
n2 out in vdd vdd pmos_lvt l=20n nfin=5
c1 out vss {0.15f*wfac*cfac}
.ends mux_input
xd0 vdd 0 ph0 phase_dummy
xd1a vdd 0 ph1 phase_dummy
xd1b vdd 0 ph1 phase_dummy
xd2a vdd 0 ph2 phase_dummy
xd2b vdd 0 ph2 phase_dummy
xd3a vdd 0 ph3 phase_dummy
xd3b vdd 0 ph3 phase_dummy
xd4a vdd 0 ph4 phase_dummy
xd4b vdd 0 ph4 phase_dummy
xd5 vdd 0 ph5 phase_dummy
xd6a vdd 0 ph6 phase_dummy
xd6b vdd 0 ph6 phase_dummy
xd7a vdd 0 ph7 phase_dummy
xd7b vdd 0 ph7 phase_dummy
xd8a vdd 0 ph8 phase_dummy
xd8b vdd 0 ph8 phase_dummy
xd9a vdd 0 ph9 phase_dummy
xd9b vdd 0 ph9 phase_dummy
xm0 vdd 0 ph0 mux_input
xm1 vdd 0 ph1 mux_input
xm2 vdd 0 ph2 mux_input
xm3 vdd 0 ph3 mux_input
xm4 vdd 0 ph4 mux_input
xm5 vdd 0 ph5 mux_input
xm6 vdd 0 ph6 mux_input
xm7 vdd 0 ph7 mux_input
xm8 vdd 0 ph8 mux_input
xm9 vdd 0 ph9 mux_input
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

* BUFFER AND SERIALIZER LOAD
* vmeter reads the buffer's own supply current.
vmeter vdd buffer_vdd 0
xbuffer buffer_vdd 0 ph0 ph5 clk_out outbuf
cclock clk_out 0 {0.5f*wfac*cfac}
cserializer clk_out 0 40f

* The floating plates of the switched capacitors have no DC path, so the run starts from uic with en low.
.tran {step} {stop} 0 {step} uic

.control
save v(ph0) v(ph5) v(clk_out) i(vmeter)
run
wrdata outbuf.dat v(ph0) v(ph5) v(clk_out) i(vmeter)
.endc
.end
