# worst slack at each corner after the final extraction, and the clocks as timed
set report [file join $::env(REPORTS_DIR) 6_corners.rpt]
set channel [open $report w]
foreach corner $::env(CORNERS) {
  puts $channel [format "%s setup_slack %.4f" $corner [sta::worst_slack -scene $corner -max]]
  puts $channel [format "%s hold_slack %.4f" $corner [sta::worst_slack -scene $corner -min]]
}
puts $channel ""
close $channel

report_clock_properties >> $report
set channel [open $report a]
puts $channel ""
close $channel

# the worst paths behind those figures
foreach corner $::env(CORNERS) {
  report_checks -path_delay max -scene $corner -format full_clock_expanded >> $report
  report_checks -path_delay min -scene $corner -format full_clock_expanded >> $report
}
