# Worst paths at each corner

set report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
set channel [open $report w]
puts $channel "routed sequencer, parasitics from the final report"
close $channel
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set channel [open $report a]
    puts $channel "\n== $check $corner"
    close $channel
    report_checks -path_delay $delay -scenes $corner -format full_clock_expanded -digits 3 >> $report
  }
}
puts "worst paths at each corner written to $report"
