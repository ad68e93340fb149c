# Worst setup and hold paths at each corner, after the final extraction
set filename $::env(REPORTS_DIR)/6_finish_corners.rpt
close [open $filename w]

foreach corner $::env(CORNERS) {
  set report [open $filename a]
  puts $report "\n=========================================================================="
  puts $report "corner $corner"
  puts $report "--------------------------------------------------------------------------"
  close $report

  report_checks -corner $corner -path_delay max -format full_clock_expanded >> $filename
  report_checks -corner $corner -path_delay min -format full_clock_expanded >> $filename

  set report [open $filename a]
  puts $report "setup slack [format %.4f [sta::worst_slack -corner $corner -max]]"
  puts $report "hold slack [format %.4f [sta::worst_slack -corner $corner -min]]"
  close $report
}
