# one corner a process: CTRL_LIB, CTRL_ODB, CTRL_SDC, CTRL_RCX, CTRL_REPORT

source [file join [file dirname [info script]] skew.tcl]

read_liberty $::env(CTRL_LIB)
read_db $::env(CTRL_ODB)
read_sdc $::env(CTRL_SDC)
set_propagated_clock [all_clocks]
extract_parasitics -ext_model_file $::env(CTRL_RCX)

set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "sta setup_ns [worst_slack -max]"
puts "sta hold_ns [worst_slack -min]"

# switch skew, so the derate widens it on both sides
set switch_ports [get_ports {sw[*]}]
puts "sta switch_ports [llength $switch_ports]"
foreach edge {rise fall} {
  lassign [output_skew $edge $switch_ports] skew count early_port late_port
  puts "sta skew_${edge}_ports $count"
  if {$count > 0} {
    puts "sta skew_${edge}_ns $skew"
    puts "sta skew_${edge}_between $early_port $late_port"
  }
}

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded > $::env(CTRL_REPORT)
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded >> $::env(CTRL_REPORT)
