moncount count windows against the clock edges seen while ens is high
.include header.spice
.include params.spice
.include kit.spice
.include cells.spice
.option klu reltol=1e-4 chgtol=1e-16

* SUPPLIES
vbench bench 0 {vdd}
vsupply supply 0 {vdd}
rsupply supply vdd 0.25
cdecouple vdd 0 200p

* DCO PHASE
* clock.spice holds the clock source: 4 GHz through both windows and their reads, then a slower clock for the
* hold. The count clock is parked and driven high while ens is low, so the held bits see no clock edge at
* either rate, and the slower clock only saves time steps while the synchroniser is kept refreshed.
.include clock.spice
xdrive_clock 0 bench clock_source clk BUFx2_ASAP7_75t_R
cclk clk 0 {0.5f*wfac*cfac}

* LOGIC SIGNALS
* Two windows of window1 and window2 clock periods, each after a clear. Enable edges fall between clock edges
* at the offsets set in params.spice.
vclear clear_source 0 pwl(0 0 {clear1} 0 {clear1+20p} {vdd} {clear1+clear_length} {vdd} {clear1+clear_length+20p} 0
+ {clear2} 0 {clear2+20p} {vdd} {clear2+clear_length} {vdd} {clear2+clear_length+20p} 0)
venable enable_source 0 pwl(0 0 {start1} 0 {start1+20p} {vdd} {start1+window1*period} {vdd}
+ {start1+window1*period+20p} 0 {start2} 0 {start2+20p} {vdd} {start2+window2*period} {vdd}
+ {start2+window2*period+20p} 0)
xdrive_clear 0 bench clear_source clr BUFx2_ASAP7_75t_R
xdrive_enable 0 bench enable_source en BUFx2_ASAP7_75t_R
cclr clr 0 {0.5f*wfac*cfac}
cen en 0 {0.5f*wfac*cfac}

* COUNTER AND LOGIC INPUTS
xmonitor vdd 0 clk en clr q0 q1 q2 q3 moncount
cq0 q0 0 {0.5f*wfac*cfac}
cq1 q1 0 {0.5f*wfac*cfac}
cq2 q2 0 {0.5f*wfac*cfac}
cq3 q3 0 {0.5f*wfac*cfac}
xlogic0 0 bench q0 logic0 INVx1_ASAP7_75t_R
xlogic1 0 bench q1 logic1 INVx1_ASAP7_75t_R
xlogic2 0 bench q2 logic2 INVx1_ASAP7_75t_R
xlogic3 0 bench q3 logic3 INVx1_ASAP7_75t_R

* The default chgtol of 10 fC is more than any node here holds, so only tmax would set the step, and a fixed
* step that lands across a fast edge at ff stalls Newton. At 0.1 fC the truncation error shortens the step at
* every edge.
.tran 1p {stop} 0 {period/25} uic

.control
run
wrdata moncount.dat v(clk) v(en) v(clr) v(xmonitor.ens) v(q0) v(q1) v(q2) v(q3) i(vsupply)
+ v(xmonitor.bit0_second) v(xmonitor.bit1_second) v(xmonitor.bit2_second) v(xmonitor.bit3_second)
.endc
.end
