# arrival of the one path that a query returns, at its endpoint
proc end_arrival {edge port delay} {
  set ends [find_timing_paths -${edge}_from [get_clocks clk] -to $port -path_delay $delay]
  if {[llength $ends] != 1} {
    return ""
  }
  set points [get_property [lindex $ends 0] points]
  return [get_property [lindex $points end] arrival]
}

# Latest late arrival less earliest early arrival over the ports for paths launched by one
# edge of clk. Returns the skew, the count of ports reached and the two ports, or a count of 0.
proc output_skew {edge ports} {
  set late ""
  set early ""
  set count 0
  foreach port $ports {
    set max_arrival [end_arrival $edge $port max]
    set min_arrival [end_arrival $edge $port min]
    if {$max_arrival eq "" || $min_arrival eq ""} {
      continue
    }
    incr count
    if {$late eq "" || $max_arrival > $late} {
      set late $max_arrival
      set late_port [get_full_name $port]
    }
    if {$early eq "" || $min_arrival < $early} {
      set early $min_arrival
      set early_port [get_full_name $port]
    }
  }
  if {$count == 0} {
    return [list "" 0 "" ""]
  }
  return [list [expr {$late - $early}] $count $early_port $late_port]
}
