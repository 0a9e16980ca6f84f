outbuf edge shift against a delay of ph5 alone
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

* PHASE PAIRS
* Both buffers see the same ph0. ph5 of the second pair comes skew later, so a buffer that switches at the
* crossing moves both of its edges by half the skew.
vph0 source0 0 pulse(0 {vdd} {period} {edge} {edge} {period/2-edge} {period})
vph5 source5 0 pulse(0 {vdd} {1.5*period} {edge} {edge} {period/2-edge} {period})
vph5_late source5_late 0 pulse(0 {vdd} {1.5*period+skew} {edge} {edge} {period/2-edge} {period})
xdrive0 0 bench source0 ph0 BUFx2_ASAP7_75t_R
xdrive5 0 bench source5 ph5 BUFx2_ASAP7_75t_R
xdrive5_late 0 bench source5_late ph5_late BUFx2_ASAP7_75t_R
xd0 vdd 0 ph0 phase_dummy
xd5 vdd 0 ph5 phase_dummy
xd5_late vdd 0 ph5_late phase_dummy
cph0 ph0 0 {0.5f*wfac*cfac}
cph5 ph5 0 {0.5f*wfac*cfac}
cph5_late ph5_late 0 {0.5f*wfac*cfac}

* BUFFERS AND SERIALIZER LOADS
xbuffer vdd 0 ph0 ph5 clk_out outbuf
xbuffer_late vdd 0 ph0 ph5_late clk_out_late outbuf
cclock clk_out 0 {0.5f*wfac*cfac}
cclock_late clk_out_late 0 {0.5f*wfac*cfac}
cserializer clk_out 0 40f
cserializer_late clk_out_late 0 40f

.tran {step} {cycles*period} 0 {step} uic

.control
save v(clk_out) v(clk_out_late)
run
wrdata outbuf_skew.dat v(clk_out) v(clk_out_late)
.endc
.end
