# endpoints no clock reaches, from OpenSTA's check_setup
proc count_unconstrained { checks } {
  check_setup -verbose -unconstrained_endpoints > $checks

  set handle [open $checks r]
  set text [read $handle]
  close $handle

  # check_setup prints nothing when every endpoint is constrained. Any other mention that the
  # pattern misses must stop the run instead of reading as zero.
  set count 0
  if { [string match -nocase "*unconstrained*" $text] &&
       ![regexp {There (?:is|are) (\d+) unconstrained endpoints?} $text -> count] } {
    error "unreadable check_setup report $checks"
  }
  return $count
}
