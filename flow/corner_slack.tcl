# worst slack of every path group at each library corner
set filename $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $filename w]

foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set file [open $filename a]
    puts $file "\n$corner $delay"
    close $file
    report_checks -scenes $corner -path_delay $delay -format slack_only -digits 4 >> $filename
  }
}
