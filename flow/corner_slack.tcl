# Worst setup path at the slow corner and worst hold path at the fast corner, with
# the routed parasitics that the final report has just read.
set report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
set channel [open $report w]
puts $channel "setup, scene slow"
close $channel
report_checks -path_delay max -scenes slow -format full_clock_expanded -digits 4 >> $report
set channel [open $report a]
puts $channel "hold, scene fast"
close $channel
report_checks -path_delay min -scenes fast -format full_clock_expanded -digits 4 >> $report
