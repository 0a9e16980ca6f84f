mismatch bench seed run, the core with its own threshold offsets from the nominal state
.include header.spice
.include params.spice
.include kit.spice
.include cells.spice
.include core.spice
.option klu reltol=1e-4

* SUPPLIES
vbench bench 0 {vdd}
vsupply supply 0 {vdd}
rsupply supply vdd 0.25
cdecouple vdd 0 200p

* CONTROLS
* Every control reaches the core through a kit inverter, so each source gives the opposite level.
vdco_en dco_en_s 0 0
vdiv_rst div_rst_s 0 0
vrot rot_s 0 {vdd}
vmon_en mon_en_s 0 {vdd}
vmon_clr mon_clr_s 0 {vdd}
vref ref_s 0 {vdd}
vcoarse0 coarse0_s 0 {(1-coarse0)*vdd}
vcoarse1 coarse1_s 0 {(1-coarse1)*vdd}
vcoarse2 coarse2_s 0 {(1-coarse2)*vdd}
vcoarse3 coarse3_s 0 {(1-coarse3)*vdd}
vcoarse4 coarse4_s 0 {(1-coarse4)*vdd}
vcoarse5 coarse5_s 0 {(1-coarse5)*vdd}
vfine0 fine0_s 0 {(1-fine0)*vdd}
vfine1 fine1_s 0 {(1-fine1)*vdd}
vfine2 fine2_s 0 {(1-fine2)*vdd}
vfine3 fine3_s 0 {(1-fine3)*vdd}
vfine4 fine4_s 0 {(1-fine4)*vdd}
vfine5 fine5_s 0 {(1-fine5)*vdd}
vfine6 fine6_s 0 {(1-fine6)*vdd}
xb_en 0 bench dco_en_s dco_en INVx1_ASAP7_75t_R
xb_rst 0 bench div_rst_s div_rst_n INVx1_ASAP7_75t_R
xb_rot 0 bench rot_s rot INVx1_ASAP7_75t_R
xb_mon_en 0 bench mon_en_s mon_en INVx1_ASAP7_75t_R
xb_mon_clr 0 bench mon_clr_s mon_clr INVx1_ASAP7_75t_R
xb_ref 0 bench ref_s ref INVx1_ASAP7_75t_R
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

* CORE
xcore vdd 0 ref dco_en div_rst_n rot mon_en mon_clr coarse0 coarse1 coarse2 coarse3 coarse4 coarse5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 early q0 q1 q2 q3 clk_out hubrotor_core
cserializer clk_out 0 40f

* OUTPUT LOADS
* early and the counter bits drive the logic's kit input buffers, as in the loop bench.
xl_early 0 bench early early_b BUFx2_ASAP7_75t_R
xl_q0 0 bench q0 q0_b BUFx2_ASAP7_75t_R
xl_q1 0 bench q1 q1_b BUFx2_ASAP7_75t_R
xl_q2 0 bench q2 q2_b BUFx2_ASAP7_75t_R
xl_q3 0 bench q3 q3_b BUFx2_ASAP7_75t_R

* NOMINAL STATE
* state.spice sets every node to the nominal run's values a little before a rising edge of ph0. The run
* starts from the operating point solved with those nodes held (no uic), so the transistors' internal nodes
* begin consistent with them.
.include state.spice
.tran {step} {stop} 0 {step}

.control
save xcore.ph0 xcore.ph1 xcore.ph2 xcore.ph3 xcore.ph4 xcore.ph5 xcore.ph6 xcore.ph7 xcore.ph8 xcore.ph9 clk_out
run
wrdata seed.dat xcore.ph0 xcore.ph1 xcore.ph2 xcore.ph3 xcore.ph4 xcore.ph5 xcore.ph6 xcore.ph7 xcore.ph8
+ xcore.ph9 clk_out
echo seed_done = 1
.endc
.end
