# Worst paths of each corner, after extraction

set corner_report $::env(REPORTS_DIR)/6_corner_timing.rpt
set channel [open $corner_report w]
close $channel

foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set channel [open $corner_report a]
    puts $channel "==== corner $corner path_delay $delay"
    close $channel
    report_checks -scenes $corner -path_delay $delay -group_path_count 1 \
      -format full_clock_expanded -digits 4 >> $corner_report
  }
}
