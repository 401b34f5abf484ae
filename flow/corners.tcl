# worst slack at each corner and the div_sync path, read by the flow bench
set corner_report $::env(REPORTS_DIR)/6_corners.rpt
set channel [open $corner_report w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  puts $channel "corner $corner"
  foreach check {max min} {
    set slack [sta::worst_slack_scene $scene $check]
    puts $channel [format "worst slack %s %.4f" $check [sta::time_sta_ui $slack]]
  }
}
close $channel

foreach corner $::env(CORNERS) {
  set channel [open $corner_report a]
  puts $channel "div_sync $corner"
  close $channel
  report_checks -path_delay max -corner $corner -to [get_ports div_sync] -format full_clock_expanded \
    -digits 4 >> $corner_report
}
