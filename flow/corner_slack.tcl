# WORST SLACK AT EACH CORNER
# The stock report gives only the worst over all corners, so each corner is reported apart.
set corner_report $::env(REPORTS_DIR)/6_corner_slack.rpt
set channel [open $corner_report w]
close $channel

foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set channel [open $corner_report a]
    puts $channel "corner $corner $delay"
    close $channel
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $corner_report
  }
}
