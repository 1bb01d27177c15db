# ----------------------------------------------------------------------------
# timing.tcl  Routed calibration logic timed at one corner
# ----------------------------------------------------------------------------

foreach library $::env(CAL_LIBERTY) {
  read_liberty $library
}
read_verilog $::env(CAL_RESULTS)/6_final.v
link_design cal
read_sdc $::env(CAL_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(CAL_RESULTS)/6_final.spef

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Constraints
puts "== check_setup"
check_setup -verbose
puts "== end"

# Paths
report_checks -path_delay max -group_path_count 3 -digits 3
report_checks -path_delay min -group_path_count 3 -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Figures
puts "setup_slack_ns = [format %.4f [expr {[sta::worst_slack_cmd max] * 1e9}]]"
puts "hold_slack_ns = [format %.4f [expr {[sta::worst_slack_cmd min] * 1e9}]]"
