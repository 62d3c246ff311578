# worst setup and hold slack at each corner, and endpoints no clock reaches
set report $::env(REPORTS_DIR)/6_corners.rpt
source [file join [file dirname [info script]] unconstrained.tcl]
set count [count_unconstrained $::env(REPORTS_DIR)/6_check_setup.rpt]

set out [open $report w]
foreach scene $::env(CORNERS) {
  foreach {check flag} {setup -max hold -min} {
    puts $out [format "slack %s %s %.2f ps" $scene $check [sta::worst_slack -scene $scene $flag]]
  }
}
puts $out "unconstrained endpoints $count"
close $out
