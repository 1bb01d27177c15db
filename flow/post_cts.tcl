# ----------------------------------------------------------------------------
# post_cts.tcl  Timing repair once the clock tree is built
# ----------------------------------------------------------------------------

# The stock repair inside the CTS step is skipped. Timing is repaired here
# against the constraints read afresh, with the built tree propagated.
source $::env(CAL_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
