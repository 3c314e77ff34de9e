set corner $::env(BANDSEL_CORNER)
set root $::env(BANDSEL_ROOT)
set results $::env(BANDSEL_WORK)/results/ihp-sg13g2/altank_bandsel/base
set libs $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib
array set liberty {
  slow sg13g2_stdcell_slow_1p08V_125C.lib
  fast sg13g2_stdcell_fast_1p32V_m40C.lib
}

# one corner in its own session
read_liberty $libs/$liberty($corner)
read_db $results/6_final.odb
read_spef $results/6_final.spef
read_sdc $root/flow/altank_bandsel.sdc
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew capacitance fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew capacitance fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# the count bus under its maximum delay; a path end is freed by the next
# report, so its slack is taken at once
set count_paths [find_timing_paths -from [get_cells {count[*]*}] -to [get_clocks clk_ref] \
  -path_delay max -sort_by_slack]
if {[llength $count_paths] == 0} {
  error "no timed path from the count bus into clk_ref"
}
set count_slack [sta::format_time [[lindex $count_paths 0] slack] 6]
report_checks -from [get_cells {count[*]*}] -to [get_clocks clk_ref] -path_delay max \
  -format full_clock_expanded -digits 3

set report [open $::env(BANDSEL_WORK)/sta_$corner.txt w]
puts $report "setup_slack_ns [sta::worst_slack -max]"
puts $report "count_slack_ns $count_slack"
puts $report "hold_slack_ns [sta::worst_slack -min]"
puts $report "slew_violations [sta::max_slew_violation_count]"
puts $report "capacitance_violations [sta::max_capacitance_violation_count]"
puts $report "fanout_violations [sta::max_fanout_violation_count]"
close $report
