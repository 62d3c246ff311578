# endpoints no clock reaches, on the floorplan's netlist
source [file join [file dirname [info script]] unconstrained.tcl]

set count [count_unconstrained $::env(REPORTS_DIR)/2_check_setup.rpt]
set out [open $::env(REPORTS_DIR)/2_constraints.rpt w]
puts $out "unconstrained endpoints $count"
close $out
