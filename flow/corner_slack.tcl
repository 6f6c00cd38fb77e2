# Worst setup and hold slack at each corner, added to the final report after the flow's own figures
set handle [open $::env(REPORTS_DIR)/6_finish.rpt a]
puts $handle "\n=========================================================================="
puts $handle "finish worst slack by corner"
puts $handle "--------------------------------------------------------------------------"
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  puts $handle "Corner: $corner"
  puts $handle "worst slack max [sta::format_time [sta::worst_slack_scene $scene max] 4]"
  puts $handle "worst slack min [sta::format_time [sta::worst_slack_scene $scene min] 4]"
}
close $handle
