# The flow's worst slack is taken over both corners together, so each corner is written on its own as well.
set corner_report $::env(REPORTS_DIR)/6_finish_corners.rpt
file delete $corner_report
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set stream [open $corner_report a]
    puts $stream "corner $corner $check"
    close $stream
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $corner_report
  }
}
