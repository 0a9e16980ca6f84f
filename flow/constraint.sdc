# Times in ps, loads in fF.
current_design hubrotor_logic

set ref_period 4000
set half_period [expr {$ref_period / 2}]

# CLOCKS
create_clock -name clk_ref -period $ref_period [get_ports clk_ref]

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
# The detector retimes early on ref delayed through an inverter chain, so early changes 0.5 to 1.5 ns
# after ref rises. The filter takes it on the falling edge and the rising-edge flops hold the last decision.
set_input_delay -clock clk_ref -max 1500 [get_ports early]
set_input_delay -clock clk_ref -min 500 [get_ports early]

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
