# SLACK AT EACH CORNER
# The flow's own report gives only the worst setup slack over all corners, so each corner is written out here.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report "corner $corner"
  puts $report [format "setup %.4f" [sta::worst_slack -scene $corner -max]]
  puts $report [format "hold %.4f" [sta::worst_slack -scene $corner -min]]
}
close $report
