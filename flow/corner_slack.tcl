# WORST SLACK AT EACH CORNER
# The stock final report gives the worst path over both corners together, so each corner's setup
# and hold slack is written by path group here, with the routed parasitics loaded.
set corner_report $::env(REPORTS_DIR)/6_finish_corners.rpt
file delete $corner_report

foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set report [open $corner_report a]
    puts $report "corner $corner path_delay $delay"
    close $report
    report_checks -corner $corner -path_delay $delay -format slack_only -digits 4 >> $corner_report
  }
}
