# WORST SLACK AT EACH CORNER
# Written after extraction, for brasar.flow to read.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report [format "%s setup_slack_ns = %.4f" $corner [worst_slack -corner $corner -max]]
  puts $report [format "%s hold_slack_ns = %.4f" $corner [worst_slack -corner $corner -min]]
}
close $report

foreach corner $::env(CORNERS) {
  report_checks -path_delay max -scenes $corner -format full_clock_expanded \
    >> $::env(REPORTS_DIR)/6_corner_paths.rpt
  report_checks -path_delay min -scenes $corner -format full_clock_expanded \
    >> $::env(REPORTS_DIR)/6_corner_paths.rpt
}
check_setup -verbose > $::env(REPORTS_DIR)/6_check_setup.rpt
