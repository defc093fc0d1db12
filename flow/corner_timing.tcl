set corner $::env(TIMED_CORNER)
foreach liberty $::env([string toupper $corner]_LIB_FILES) {
  puts "$corner alone: $liberty"
  read_liberty $liberty
}

# routed design as the final report times it
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(REPORTS_DIR)/6_final_session.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

set report [open $::env(REPORTS_DIR)/6_corner_$corner.rpt w]
puts $report "time unit [sta::unit_scale_suffix time]"
foreach side {max min} {
  puts $report "corner $corner $side [format %.4f [worst_slack -$side]]"
}
close $report

report_checks -path_delay min_max -group_path_count 3 -format end
