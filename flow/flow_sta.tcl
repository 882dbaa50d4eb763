set results $::env(FLOW_RESULTS)

read_db [file join $results 6_final.odb]
read_liberty $::env(FLOW_LIBERTY)
read_spef [file join $results 6_final.spef]
report_parasitic_annotation -report_unannotated

set sta_recovery_removal_checks_enabled 1
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)

# the derate is set again to keep the figures independent of edits to the SDC
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "max slew violation count [sta::max_slew_violation_count]"
puts "max cap violation count [sta::max_capacitance_violation_count]"
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
