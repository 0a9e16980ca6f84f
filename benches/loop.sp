hubrotor closed loop on transistors with the logic's RTL
.include header.spice
.include params.spice
.include kit.spice
.include cells.spice
.include core.spice
.include ref.spice
* The fit runs at the same reltol and step, because a looser reltol moves the DCO by about 560 ppm; the bench
* sets xtrtol for the fit's trtol of 7 (hubrotor/benches/loop.py, FIT_TRTOL).
.option klu reltol=1e-4

* SUPPLIES
* The IP is fed through 0.25 ohm with 200 pF of decoupling; bench drivers have their own supply.
vbench bench 0 {vdd}
.include supply.spice
rsupply supply vdd 0.25
cdecouple vdd 0 200p

* REFERENCE
xdrive_ref 0 bench ref_source ref BUFx2_ASAP7_75t_R
aref [ref] [clk_ref] threshold
.model threshold adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12

* REGISTER PORT
astimulus [rst_n reg_we reg_addr5 reg_addr4 reg_addr3 reg_addr2 reg_addr1 reg_addr0
+ reg_wdata15 reg_wdata14 reg_wdata13 reg_wdata12 reg_wdata11 reg_wdata10 reg_wdata9 reg_wdata8
+ reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0] registers
.model registers d_source input_file="regwrites.txt"

* LOGIC
* d_cosim takes each vector most significant bit first.
alogic [reg_we reg_wdata15 reg_wdata14 reg_wdata13 reg_wdata12 reg_wdata11 reg_wdata10 reg_wdata9 reg_wdata8
+ reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0
+ reg_addr5 reg_addr4 reg_addr3 reg_addr2 reg_addr1 reg_addr0 dmon_q3 dmon_q2 dmon_q1 dmon_q0 dearly rst_n clk_ref]
+ [spare reg_rdata15 reg_rdata14 reg_rdata13 reg_rdata12 reg_rdata11 reg_rdata10 reg_rdata9 reg_rdata8
+ reg_rdata7 reg_rdata6 reg_rdata5 reg_rdata4 reg_rdata3 reg_rdata2 reg_rdata1 reg_rdata0
+ cal_fail cal_done lol lock dmon_clr dmon_en drot ddiv_rst_n ddco_en
+ dfine6 dfine5 dfine4 dfine3 dfine2 dfine1 dfine0 dcoarse5 dcoarse4 dcoarse3 dcoarse2 dcoarse1 dcoarse0] logic
.model logic d_cosim simulation="./hubrotor_logic_cosim.so" delay={logic_delay}

* LOGIC TO THE ANALOG BLOCKS
* Each output reaches its block through a kit inverter, so the blocks see real edges and a real source
* impedance. The bridge drives the inverter with the opposite level.
aout [ddco_en ddiv_rst_n drot dmon_en dmon_clr dcoarse0 dcoarse1 dcoarse2 dcoarse3 dcoarse4 dcoarse5
+ dfine0 dfine1 dfine2 dfine3 dfine4 dfine5 dfine6]
+ [dco_en_s div_rst_n_s rot_s mon_en_s mon_clr_s coarse0_s coarse1_s coarse2_s coarse3_s coarse4_s coarse5_s
+ fine0_s fine1_s fine2_s fine3_s fine4_s fine5_s fine6_s] levels
.model levels dac_bridge out_low={vdd} out_high=0 out_undef={vdd/2} input_load=1e-15 t_rise=20p t_fall=20p
xb_en 0 bench dco_en_s dco_en INVx1_ASAP7_75t_R
xb_rst 0 bench div_rst_n_s div_rst_n INVx1_ASAP7_75t_R
xb_rot 0 bench rot_s rot INVx1_ASAP7_75t_R
xb_mon_en 0 bench mon_en_s mon_en INVx1_ASAP7_75t_R
xb_mon_clr 0 bench mon_clr_s mon_clr INVx1_ASAP7_75t_R
xb_c0 0 bench coarse0_s coarse0 INVx1_ASAP7_75t_R
xb_c1 0 bench coarse1_s coarse1 INVx1_ASAP7_75t_R
xb_c2 0 bench coarse2_s coarse2 INVx1_ASAP7_75t_R
xb_c3 0 bench coarse3_s coarse3 INVx1_ASAP7_75t_R
xb_c4 0 bench coarse4_s coarse4 INVx1_ASAP7_75t_R
xb_c5 0 bench coarse5_s coarse5 INVx1_ASAP7_75t_R
xb_f0 0 bench fine0_s fine0 INVx1_ASAP7_75t_R
xb_f1 0 bench fine1_s fine1 INVx1_ASAP7_75t_R
xb_f2 0 bench fine2_s fine2 INVx1_ASAP7_75t_R
xb_f3 0 bench fine3_s fine3 INVx1_ASAP7_75t_R
xb_f4 0 bench fine4_s fine4 INVx1_ASAP7_75t_R
xb_f5 0 bench fine5_s fine5 INVx1_ASAP7_75t_R
xb_f6 0 bench fine6_s fine6 INVx1_ASAP7_75t_R

* ANALOG BLOCKS
xcore vdd 0 ref dco_en div_rst_n rot mon_en mon_clr coarse0 coarse1 coarse2 coarse3 coarse4 coarse5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 early q0 q1 q2 q3 clk_out hubrotor_core
cserializer clk_out 0 40f

* ANALOG BLOCKS TO THE LOGIC
* The logic's inputs are kit buffers ahead of the bridges, so the blocks drive a real gate load.
xl_early 0 bench early early_b BUFx2_ASAP7_75t_R
xl_q0 0 bench q0 q0_b BUFx2_ASAP7_75t_R
xl_q1 0 bench q1 q1_b BUFx2_ASAP7_75t_R
xl_q2 0 bench q2 q2_b BUFx2_ASAP7_75t_R
xl_q3 0 bench q3 q3_b BUFx2_ASAP7_75t_R
ain [early_b q0_b q1_b q2_b q3_b] [dearly dmon_q0 dmon_q1 dmon_q2 dmon_q3] threshold

.ic v(vdd)={vdd}
.tran {tstep} {tstop} 0 {tmax} uic

.control
save v(ref) v(xcore.div) v(xcore.ph0) v(xcore.ph3) v(clk_out) i(vsupply) v(xcore.xmon.ens) v(xcore.mux_out)
run
wrdata loop.dat v(ref) v(xcore.div) v(xcore.ph0) v(xcore.ph3) v(clk_out) i(vsupply) v(xcore.xmon.ens)
+ v(xcore.mux_out)
eprvcd clk_ref dearly drot ddco_en ddiv_rst_n dmon_en dmon_clr
+ dfine6 dfine5 dfine4 dfine3 dfine2 dfine1 dfine0 dcoarse5 dcoarse4 dcoarse3 dcoarse2 dcoarse1 dcoarse0
+ reg_rdata15 reg_rdata14 reg_rdata13 reg_rdata12 reg_rdata11 reg_rdata10 reg_rdata9 reg_rdata8
+ reg_rdata7 reg_rdata6 reg_rdata5 reg_rdata4 reg_rdata3 reg_rdata2 reg_rdata1 reg_rdata0 > events.vcd
echo loop_done = 1
.endc
.end
