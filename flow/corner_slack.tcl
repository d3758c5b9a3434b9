# ONE CORNER
# Only the Liberty of SLACK_CORNER is loaded, because sign-off times each
# corner in a session of its own and a shared session can mix them.
set corner $::env(SLACK_CORNER)
define_corners $corner
foreach lib_file $::env([string toupper $corner]_LIB_FILES) {
  read_liberty -corner $corner $lib_file
}

# ROUTED BLOCK
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# REPORT
set report $::env(REPORTS_DIR)/6_corner_$corner.rpt
report_worst_slack -max -digits 4 > $report
report_worst_slack -min -digits 4 >> $report
report_checks -path_delay max -format full_clock_expanded >> $report
report_checks -path_delay min -format full_clock_expanded >> $report
