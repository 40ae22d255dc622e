# The flow's metrics keep only the worst corner, so each corner's slack is written here.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report "$corner setup_slack_ns [format %.4f [worst_slack -corner $corner -max]]"
  puts $report "$corner hold_slack_ns [format %.4f [worst_slack -corner $corner -min]]"
}
close $report
