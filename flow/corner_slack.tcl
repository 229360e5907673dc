# The final report gives the worst slack over both corners, so each corner is reported on its own.
set report $::env(REPORTS_DIR)/6_corner_slack.rpt
file delete $report
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set file [open $report a]
    puts $file "corner $corner $check"
    close $file
    report_checks -scenes $corner -path_delay $delay -format slack_only -digits 4 >> $report
  }
}
