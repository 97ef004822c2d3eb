# one corner a process: CTRL_LIB, CTRL_ODB, CTRL_SDC, CTRL_RCX, CTRL_REPORT

read_liberty $::env(CTRL_LIB)
read_db $::env(CTRL_ODB)
read_sdc $::env(CTRL_SDC)
set_propagated_clock [all_clocks]
extract_parasitics -ext_model_file $::env(CTRL_RCX)

set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "sta setup_ns [worst_slack -max]"
puts "sta hold_ns [worst_slack -min]"

# arrival of the one path that a query returns, at its endpoint
proc end_arrival {edge port delay} {
  set ends [find_timing_paths -${edge}_from [get_clocks clk] -to $port -path_delay $delay]
  if {[llength $ends] != 1} {
    return ""
  }
  set points [get_property [lindex $ends 0] points]
  return [get_property [lindex $points end] arrival]
}

# switch skew
# Latest late arrival less earliest early arrival over sw[*] for paths launched by one
# edge, so the derate widens it on both sides.
set switch_ports [get_ports {sw[*]}]
puts "sta switch_ports [llength $switch_ports]"
foreach edge {rise fall} {
  set late ""
  set early ""
  set count 0
  foreach port $switch_ports {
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
    puts "sta skew_${edge}_ports 0"
    continue
  }
  puts "sta skew_${edge}_ports $count"
  puts "sta skew_${edge}_ns [expr {$late - $early}]"
  puts "sta skew_${edge}_between $early_port $late_port"
}

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded > $::env(CTRL_REPORT)
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded >> $::env(CTRL_REPORT)
