# Worst slack of each corner after extraction, read by the flow bench
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report "$corner setup [format %.4f [sta::worst_slack -max -scene $corner]]"
  puts $report "$corner hold [format %.4f [sta::worst_slack -min -scene $corner]]"
}
close $report

foreach corner $::env(CORNERS) {
  report_checks -scenes $corner -path_delay max -format full_clock_expanded \
    > $::env(REPORTS_DIR)/6_${corner}_setup_path.rpt
  report_checks -scenes $corner -path_delay min -format full_clock_expanded \
    > $::env(REPORTS_DIR)/6_${corner}_hold_path.rpt
}
