# Worst setup and hold slack of each corner, beside the flow's final report
# The final report gives only the worst over both corners, so we print each
# corner from the same session, on the same parasitics.
set corner_report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  set setup [sta::worst_slack -max -scene $corner]
  set hold [sta::worst_slack -min -scene $corner]
  puts $corner_report [format "corner %s setup %.4f hold %.4f" $corner $setup $hold]
}
close $corner_report
