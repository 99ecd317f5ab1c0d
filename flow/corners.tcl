# The stock report gives only the worst of both corners, so each corner's worst slack is written here
set filename $::env(REPORTS_DIR)/6_corners.rpt
set channel [open $filename w]
foreach name $::env(CORNERS) {
  set scene [sta::find_scene $name]
  puts $channel "corner $name"
  foreach side {max min} {
    puts $channel "worst slack $side [sta::format_time [sta::worst_slack_scene $scene $side] 3]"
  }
}
close $channel

foreach name $::env(CORNERS) {
  report_checks -path_delay min_max -scenes $name -format end -digits 3 >> $filename
}
