# Runs in the flow's final session, after its parasitics are read, and writes the worst slack that the flow's
# own timer finds at each corner.
set report [open $::env(REPORTS_DIR)/6_finish_corners.rpt w]
foreach corner $::env(CORNERS) {
  puts $report "$corner setup [format %.4f [worst_slack -corner $corner -max]]"
  puts $report "$corner hold [format %.4f [worst_slack -corner $corner -min]]"
}
close $report
