# ----------------------------------------------------------------------------
# corner_slack.tcl   Final worst slacks of each flow corner
# ----------------------------------------------------------------------------
# Runs inside the flow's final report, after the routed parasitics are read, so each line
# is the flow's own timing split by corner.
set report [open $::env(REPORTS_DIR)/6_finish_corners.rpt w]
foreach corner $::env(CORNERS) {
  set setup [worst_slack -corner $corner -max]
  set hold  [worst_slack -corner $corner -min]
  puts $report [format "%-6s setup %.4f hold %.4f" $corner $setup $hold]
}
close $report
