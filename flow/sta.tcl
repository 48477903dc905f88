read_db $::env(STA_ODB)
read_liberty $::env(STA_LIB)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_SPEF)

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# REPORTS
set report $::env(STA_REPORT)
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded > $report
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
check_setup -verbose >> $report

# FIGURES
# In ns, for the flow script, which takes the worst over the corners
puts "corner $::env(STA_CORNER) setup_slack_ns [expr {[sta::worst_slack_cmd max] * 1e9}]"
puts "corner $::env(STA_CORNER) hold_slack_ns [expr {[sta::worst_slack_cmd min] * 1e9}]"
puts "corner $::env(STA_CORNER) slew_violations [sta::max_slew_violation_count]"
puts "corner $::env(STA_CORNER) capacitance_violations [sta::max_capacitance_violation_count]"
puts "corner $::env(STA_CORNER) fanout_violations [sta::max_fanout_violation_count]"
