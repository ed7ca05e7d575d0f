# ==========================================================================
# post_cts.tcl   timing repair after the clock tree
# ==========================================================================
# After the clock tree: port budgets from the built tree's mean arrival, then the timing repair
# that SKIP_CTS_REPAIR_TIMING held back (signoff help closing).
set ::clock_tree_built 1
log_cmd read_sdc $::env(CAL_SDC)
log_cmd estimate_parasitics -placement
repair_timing_helper
set result [catch { detailed_placement } msg]
if { $result != 0 } {
  error "Detailed placement failed after the post-CTS repair: $msg"
}
check_placement -verbose
report_worst_slack -max
report_worst_slack -min
