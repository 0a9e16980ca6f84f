# Times in ps, loads in fF.
current_design hubrotor_logic

set ref_period 4000
set half_period [expr {$ref_period / 2}]

# CLOCKS
# The datasheet allows the reference a duty of 40 to 60 %, which moves the falling edge by up to 400 ps.
# A timing session names one limit in TIMING_REF_DUTY and gets that waveform. The flow sizes and repairs
# against a single waveform, so it keeps 50 % and gives the transfers between the two edges the 400 ps as
# extra setup uncertainty, which covers both limits at once.
if {[info exists ::env(TIMING_REF_DUTY)]} {
  set ref_high [expr {$ref_period * $::env(TIMING_REF_DUTY) / 100}]
  set duty_shift 0
} else {
  set ref_high $half_period
  set duty_shift [expr {$ref_period / 10}]
}
create_clock -name clk_ref -period $ref_period -waveform [list 0 $ref_high] [get_ports clk_ref]

# Setup keeps 20 ps for the reference's period jitter, twice the 10 ps that a reference of 1 ps rms
# reaches between two edges once in 1e12 cycles. Hold has none, because a full-cycle hold check sees one
# edge at both ends and the half-cycle ones keep over a nanosecond.
set ref_jitter 20
set_clock_uncertainty -setup $ref_jitter [get_clocks clk_ref]
set_clock_uncertainty -hold 0 [get_clocks clk_ref]
set_clock_uncertainty -setup [expr {$ref_jitter + $duty_shift}] -rise_from clk_ref -fall_to clk_ref
set_clock_uncertainty -setup [expr {$ref_jitter + $duty_shift}] -fall_from clk_ref -rise_to clk_ref

# The upper monitor counter runs on the falling edge of mon_q[3], the DCO divided by 16. Its period is
# set for a DCO at 8.9 GHz, 13 % above the fastest band at ff (7.89 GHz), because the coarse override
# register can select any band.
create_clock -name mon_q3 -period 1800 [get_ports {mon_q[3]}]

# The count leaves the mon_q3 domain only after the counter has been stopped for at least three
# reference cycles, and mon_clr clears it while it is stopped, so no path between the domains is timed.
set_clock_groups -asynchronous -group [get_clocks clk_ref] -group [get_clocks mon_q3]

# ON-CHIP VARIATION
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# The detector retimes early on ref delayed through an inverter chain. Over the corners early changes
# 0.68 to 1.11 ns after ref rises, and 1.25 ns at ss with doubled wire loads (bbpd bench), and the row
# bbpd_early_delay_max holds it to 1.3 ns. Only falling-edge flops take early, and at 40 % duty that edge
# comes 1.6 ns after the rise.
set early_settle_min 500
set early_settle_max 1300

# ref may reach the detector up to 50 ps before or after clk_ref reaches this port. The top level must keep
# to that, and it widens the window of early both ways.
set ref_skew 50
set_input_delay -clock clk_ref -max [expr {$early_settle_max + $ref_skew}] [get_ports early]
set_input_delay -clock clk_ref -min [expr {$early_settle_min - $ref_skew}] [get_ports early]

# mon_q comes from the DCO domain and is captured four reference cycles after mon_en falls, when the count
# has stopped. It changes again only when mon_clr rises a cycle later, so its capture has no hold check.
# The flow could not repair one anyway, because mon_q[3] is a clock net.
set_input_delay -clock clk_ref -max $half_period [get_ports {mon_q[*]}]
set_false_path -hold -from [get_ports {mon_q[*]}]

# The register port is driven by SoC bus flops on clk_ref, which leave half the period to the block.
set_input_delay -clock clk_ref -max $half_period [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay -clock clk_ref -min 0 [get_ports {reg_addr[*] reg_wdata[*] reg_we}]

# rst_n asserts asynchronously and is released through the two-flop reset synchroniser, so only a bound
# on the assertion is kept.
set_max_delay -ignore_clock_latency -from [get_ports rst_n] $half_period
set_false_path -hold -from [get_ports rst_n]

# INPUT DRIVE
# The detector's output stage is a 3-fin inverter, the kit's INVx1, and the counter drives mon_q through
# 2-fin inverters (INVxp67). The SoC side is taken as the kit buffer that drove ref in the benches.
set_driving_cell -lib_cell INVx1_ASAP7_75t_R -pin Y [get_ports early]
set_driving_cell -lib_cell INVxp67_ASAP7_75t_R -pin Y [get_ports {mon_q[*]}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [get_ports {clk_ref rst_n reg_addr[*] reg_wdata[*] reg_we}]

# OUTPUTS
# The DCO's switches take coarse, fine and dco_en with no clock. A code settled 1 ns after the edge keeps
# its late part within a quarter of the reference cycle. coarse and fine leave on the falling edge.
set_output_delay -clock clk_ref -clock_fall -max 3000 [get_ports {coarse[*] fine[*]}]
set_output_delay -clock clk_ref -clock_fall -min 0 [get_ports {coarse[*] fine[*]}]
set_output_delay -clock clk_ref -max 3000 [get_ports dco_en]
set_output_delay -clock clk_ref -min 0 [get_ports dco_en]

# The phase mux samples rot at tc, 1.72 ns after the reference edge in lock, so rot settles by 1.5 ns.
set_output_delay -clock clk_ref -max 2500 [get_ports rot]
set_output_delay -clock clk_ref -min 0 [get_ports rot]

# div_rst_n resets the mux and divider asynchronously and is released four reference cycles after dco_en.
set_output_delay -clock clk_ref -max $half_period [get_ports div_rst_n]
set_output_delay -clock clk_ref -min 0 [get_ports div_rst_n]

# mon_en and mon_clr enter the counter through a two-flop TSPC synchroniser in the DCO domain.
set_output_delay -clock clk_ref -max $half_period [get_ports {mon_en mon_clr}]
set_output_delay -clock clk_ref -min 0 [get_ports {mon_en mon_clr}]

# Read data and status are taken by SoC flops on clk_ref, which leave half the period to the block.
set_output_delay -clock clk_ref -max $half_period [get_ports {reg_rdata[*] lock lol cal_done cal_fail}]
set_output_delay -clock clk_ref -min 0 [get_ports {reg_rdata[*] lock lol cal_done cal_fail}]

# OUTPUT LOAD
# An output into the core carries the gate fins that it drives in the cells, at 0.11 fF a fin (the kit
# inverter's input at ff), and 1 fF of wire, twice the 0.5 fF that the benches put on a net between blocks.
set gate_per_fin 0.11
set block_wire 1.0
foreach {port fins} {
  coarse[5] 160  coarse[4] 80  coarse[3] 40  coarse[2] 20  coarse[1] 14  coarse[0] 6
  fine[6] 40  fine[5] 40  fine[4] 28  fine[3] 6  fine[2] 4  fine[1] 4  fine[0] 4
  dco_en 8  rot 4  div_rst_n 9  mon_en 3  mon_clr 4
} {
  set_load [expr {$fins * $gate_per_fin + $block_wire}] [get_ports $port]
}

# A SoC flop's D pin and about 10 um of bus wiring.
set_load 2.5 [get_ports {reg_rdata[*] lock lol cal_done cal_fail}]
