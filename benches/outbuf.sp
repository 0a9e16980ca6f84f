outbuf duty, edges and power at 4 GHz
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

* COMPLEMENTARY PHASE PAIR
vph0 source0 0 pulse(0 {vdd} {period} 20p 20p {period/2-20p} {period})
vph5 source5 0 pulse(0 {vdd} {1.5*period} 20p 20p {period/2-20p} {period})
xdrive0 0 bench source0 ph0 BUFx2_ASAP7_75t_R
xdrive5 0 bench source5 ph5 BUFx2_ASAP7_75t_R
cph0 ph0 0 {0.5f*wfac*cfac}
cph5 ph5 0 {0.5f*wfac*cfac}

* BUFFER AND SERIALIZER LOAD
xbuffer vdd 0 ph0 ph5 clk_out outbuf
cclock clk_out 0 {0.5f*wfac*cfac}
cserializer clk_out 0 40f

.tran {period/250} {cycles*period} 0 {period/250} uic

.control
run
wrdata outbuf.dat v(clk_out) i(vsupply)
.endc
.end
