hubrotor behavioural loop
.include params.spice

* REFERENCE
.include reference.spice
aref [ref_source] [clk_ref] reference
.model reference adc_bridge in_low={ref_threshold} in_high={ref_threshold} rise_delay=1e-12 fall_delay=1e-12

* REGISTER PORT
astimulus [rst_n reg_we reg_addr5 reg_addr4 reg_addr3 reg_addr2 reg_addr1 reg_addr0
+ reg_wdata15 reg_wdata14 reg_wdata13 reg_wdata12 reg_wdata11 reg_wdata10 reg_wdata9 reg_wdata8
+ reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0] registers
.model registers d_source input_file="regwrites.txt"

* LOGIC
* d_cosim hands a vector port over most significant bit first. Every d_cosim instance needs its own
* irreversible rank, because a shared rank crashes ngspice 45.
alogic [reg_we reg_wdata15 reg_wdata14 reg_wdata13 reg_wdata12 reg_wdata11 reg_wdata10 reg_wdata9 reg_wdata8
+ reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0
+ reg_addr5 reg_addr4 reg_addr3 reg_addr2 reg_addr1 reg_addr0 mon_q3 mon_q2 mon_q1 mon_q0 early rst_n clk_ref]
+ [spare reg_rdata15 reg_rdata14 reg_rdata13 reg_rdata12 reg_rdata11 reg_rdata10 reg_rdata9 reg_rdata8
+ reg_rdata7 reg_rdata6 reg_rdata5 reg_rdata4 reg_rdata3 reg_rdata2 reg_rdata1 reg_rdata0
+ cal_fail cal_done lol lock mon_clr mon_en rot div_rst_n dco_en
+ fine6 fine5 fine4 fine3 fine2 fine1 fine0 coarse5 coarse4 coarse3 coarse2 coarse1 coarse0] logic
.model logic d_cosim simulation="./hubrotor_logic_cosim.so" delay={logic_delay} irreversible=1

* CODES TO THE DCO
acodes [dco_en coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 fine4 fine5 fine6]
+ [en_a coarse0_a coarse1_a coarse2_a coarse3_a coarse4_a coarse5_a
+ fine0_a fine1_a fine2_a fine3_a fine4_a fine5_a fine6_a] codes
.model codes dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=10p t_fall=10p

* DCO
ndco en_a coarse0_a coarse1_a coarse2_a coarse3_a coarse4_a coarse5_a
+ fine0_a fine1_a fine2_a fine3_a fine4_a fine5_a fine6_a
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 oscillator
.model oscillator dco f_band={f_band} k_fine={k_fine} coarse_step={coarse_step} band={band}
+ weight0={weight0} weight1={weight1} weight2={weight2} weight3={weight3} weight4={weight4} weight5={weight5}
+ weight6={weight6} f_frame={f_frame}
+ vdd={vdd} vlogic={vdd} theta_rest={theta_rest} tstep={tstep}

aphases [ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9] [p0 p1 p2 p3 p4 p5 p6 p7 p8 p9] threshold
.model threshold adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12

* MUX, DIVIDER AND MONITOR COUNTER
amux [tc rot p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 div_rst_n] [mux_out] mux
.model mux d_cosim simulation="./phase_mux_cosim.so" delay={mux_delay} irreversible=2
adivider [mux_out div_rst_n] [tc div] divider
.model divider d_cosim simulation="./div16_cosim.so" delay={div_delay} irreversible=3
* The monitor counter comes from monitor.spice: model/moncount.v through d_cosim, or the same counter in
* XSPICE flops (hubrotor/model.py, MONITORS).
.include monitor.spice

* BBPD
* The decision is retimed on ref delayed by the detector's inverter chain (about 0.85 ns at tt), and the
* logic's filter takes it on ref falling.
asample div clk_ref null null sample null flop
aretime_clock clk_ref retime_clock retime_chain
.model retime_chain d_buffer rise_delay={bbpd_retime} fall_delay={bbpd_retime}
aretime sample retime_clock null null early null flop
.model flop d_dff clk_delay={bbpd_delay} set_delay={bbpd_delay} reset_delay={bbpd_delay} ic=0
+ rise_delay=1e-12 fall_delay=1e-12

* CALIBRATION STOP
* A failed calibration leaves the loop open until dco_en or cal_en is cleared, so the run is stopped once
* cal_fail rises. The flag is bridged to its own node, which holds 0 while cal_fail is unknown.
acal_fail [cal_fail] [cal_fail_stop] stop_flag
.model stop_flag dac_bridge out_low=0 out_high=1 out_undef=0 input_load=1e-15 t_rise=10p t_fall=10p

* Only events are read back, so analog points are kept on a coarse grid to save memory.
.options interp
.tran {tgrid} {tstop} 0 {tstep}
.save ref_source cal_fail_stop

.control
stop when v(cal_fail_stop) > 0.5
run
eprvcd clk_ref div p0 early rot dco_en div_rst_n mon_en mon_clr lock lol cal_done cal_fail
+ fine6 fine5 fine4 fine3 fine2 fine1 fine0 coarse5 coarse4 coarse3 coarse2 coarse1 coarse0
+ reg_rdata15 reg_rdata14 reg_rdata13 reg_rdata12 reg_rdata11 reg_rdata10 reg_rdata9 reg_rdata8
+ reg_rdata7 reg_rdata6 reg_rdata5 reg_rdata4 reg_rdata3 reg_rdata2 reg_rdata1 reg_rdata0 > events.vcd
echo model_done = 1
.endc
.end
