# worst setup and hold slack at each corner, and endpoints no clock reaches
set report $::env(REPORTS_DIR)/6_corners.rpt
set checks $::env(REPORTS_DIR)/6_check_setup.rpt
check_setup -verbose -unconstrained_endpoints > $checks

set handle [open $checks r]
set text [read $handle]
close $handle
set count 0
regexp {There (?:is|are) (\d+) unconstrained endpoints?} $text -> count

set out [open $report w]
foreach scene $::env(CORNERS) {
  foreach {check flag} {setup -max hold -min} {
    puts $out [format "slack %s %s %.2f ps" $scene $check [sta::worst_slack -scene $scene $flag]]
  }
}
puts $out "unconstrained endpoints $count"
close $out
