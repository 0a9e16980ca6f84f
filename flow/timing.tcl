# ONE LIBRARY CORNER
foreach lib $::env(TIMING_LIBS) {
  read_liberty $lib
}

# ROUTED DESIGN OR SYNTHESISED NETLIST
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
switch -exact -- $::env(TIMING_VIEW) {
  routed {
    set_propagated_clock [all_clocks]
    read_spef $::env(TIMING_SPEF)
  }
  netlist {}
  default {
    puts "Error: TIMING_VIEW must be routed or netlist"
    exit 1
  }
}

# UNITS AND DERATES IN EFFECT
# The timer's own copy of the constraints shows the derates it applies, whatever the SDC was meant to set.
puts "== units"
report_units

# The session's own reference duty, as the SDC applied it
puts "== clocks"
report_clock_properties

set applied $::env(TIMING_APPLIED_SDC)
write_sdc -no_timestamp $applied
puts "== derate"
set file [open $applied]
foreach line [split [read $file] "\n"] {
  if {[string match "set_timing_derate*" $line]} {
    puts $line
  }
}
close $file

# SLACK
puts "== setup"
report_worst_slack -max -digits 2
report_checks -path_delay max -format full_clock_expanded -digits 2

puts "== hold"
report_worst_slack -min -digits 2
report_checks -path_delay min -format full_clock_expanded -digits 2

puts "== end"
