# ==========================================================================
# sta.tcl   times the routed tcam_cal at one Liberty corner (run once per corner)
# ==========================================================================
# env: CAL_CORNER (slow|fast), CAL_LIB, CAL_ODB, CAL_SDC, CAL_RCX, CAL_RC_SCALE, CAL_OUT
# Prints 'setup_slack_ns_CORNER = X' and 'hold_slack_ns_CORNER = Y'.

set corner $::env(CAL_CORNER)
read_db $::env(CAL_ODB)
read_liberty $::env(CAL_LIB)

# Parasitics of the routed layout: the flow's OpenRCX rules, scaled for the corner
# (slow with high RC, fast with low RC)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(CAL_RCX)
set scale $::env(CAL_RC_SCALE)
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
set spef $::env(CAL_OUT)/tcam_cal_$corner.spef
write_spef $spef

# The SDC carries the 5% derates (early 0.95, late 1.05) and the port budgets, which count from
# the built tree's mean clock arrival. The SPEF is read again after it, since a load set after
# the parasitics is timed wrongly until then.
set ::clock_tree_built 1
read_sdc $::env(CAL_SDC)
set_propagated_clock [all_clocks]
read_spef $spef

# the derates must be in force: refuse to time without them
write_sdc -no_timestamp $::env(CAL_OUT)/sta_$corner.sdc
set written [read [set f [open $::env(CAL_OUT)/sta_$corner.sdc]]][close $f]
foreach {side factor} {early 0.95 late 1.05} {
    if {![regexp -line "^set_timing_derate -$side [string map {. \\.} $factor]0*$" $written]} {
        puts stderr "sta.tcl: no $side derate of $factor in force at $corner"
        exit 1
    }
}
set report $::env(CAL_OUT)/sta_$corner.rpt
report_checks -path_delay max -group_path_count 3 -fields {slew cap input_pins} -digits 4 > $report
report_checks -path_delay min -group_path_count 3 -fields {slew cap input_pins} -digits 4 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
check_setup -verbose >> $report

set setup [worst_slack -max]
set hold [worst_slack -min]
if {![string is double -strict $setup] || ![string is double -strict $hold]} {
    puts stderr "sta.tcl: no slack at $corner (setup '$setup', hold '$hold')"
    exit 1
}
puts "setup_slack_ns_$corner = [format %.4f $setup]"
puts "hold_slack_ns_$corner = [format %.4f $hold]"
