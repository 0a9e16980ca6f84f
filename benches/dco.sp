dco frequency over code steps and start-up from en, with the core's own phase loads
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

* ENABLE, RESET AND CODES
* The sources in codes.spice are inverted, because each pin is driven by a kit inverter.
.include codes.spice
xdrive_en 0 bench en_source dco_en INVx1_ASAP7_75t_R
xdrive_reset 0 bench reset_source div_rst_n INVx1_ASAP7_75t_R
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

* IDLE INPUTS
* The reference, rotation and monitor inputs are held low by kit inverters, as the logic holds them here.
xdrive_ref 0 bench bench ref INVx1_ASAP7_75t_R
xdrive_rot 0 bench bench rot INVx1_ASAP7_75t_R
xdrive_mon_en 0 bench bench mon_en INVx1_ASAP7_75t_R
xdrive_mon_clr 0 bench bench mon_clr INVx1_ASAP7_75t_R

* CORE
xcore vdd 0 ref dco_en div_rst_n rot mon_en mon_clr coarse0 coarse1 coarse2 coarse3 coarse4 coarse5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 early q0 q1 q2 q3 clk_out hubrotor_core
cserializer clk_out 0 40f

* The floating plates of the switched capacitors have no DC path, so the run starts from uic with en low.
.ic v(vdd)={vdd}
.tran {step} {stop} 0 {step} uic

.control
save v(dco_en) v(xcore.ph0) v(xcore.ph1) v(xcore.ph2) v(xcore.ph3) v(xcore.ph4) v(xcore.ph5) v(xcore.ph6)
+ v(xcore.ph7) v(xcore.ph8) v(xcore.ph9) i(vsupply)
run
wrdata dco.dat v(dco_en) v(xcore.ph0) v(xcore.ph1) v(xcore.ph2) v(xcore.ph3) v(xcore.ph4) v(xcore.ph5)
+ v(xcore.ph6) v(xcore.ph7) v(xcore.ph8) v(xcore.ph9) i(vsupply)
.endc
.end
