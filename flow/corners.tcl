# WORST SLACK AT EACH CORNER
# The stock report gives the worst path over both corners only, so each corner is written here, on the extracted
# parasitics that the stock report has just used.
set report $::env(REPORTS_DIR)/6_corners.rpt
set channel [open $report w]
close $channel

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set channel [open $report a]
    puts $channel "Corner: $corner $check"
    close $channel
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $report
  }
}
