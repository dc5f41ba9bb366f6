# Worst slack of each corner

# Write one line a corner after the final report, on the extracted parasitics
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
puts $report "# Written by flow/corner_slack.tcl in the final stage of the ORFS run"
foreach corner $::env(CORNERS) {
  set setup [sta::worst_slack -corner $corner -max]
  set hold [sta::worst_slack -corner $corner -min]
  puts $report [format "corner %s setup_ns %.4f hold_ns %.4f" $corner $setup $hold]
}
close $report
