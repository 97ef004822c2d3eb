# prints the skew of flow/ctrl/skew.tcl for several port sets, and report_checks' own arrivals

source [file join $::env(ROOT) flow ctrl skew.tcl]

read_liberty $::env(LIBERTY)
read_verilog [file join [file dirname [info script]] skew_probe.v]
link_design skew_probe
create_clock -name clk -period 50 [get_ports clk]
set_input_delay 0 -clock clk [get_ports {d rst_n}]
set_output_delay 0 -clock clk [get_ports sw*]
set_load 0.01 [get_ports sw*]

foreach {name edge ports} {
  pair rise {sw[0] sw[1]}
  pair_swapped rise {sw[1] sw[0]}
  long rise {sw[0] sw[2]}
  all_rise rise {sw[0] sw[1] sw[2] sw[3]}
  all_fall fall {sw[0] sw[1] sw[2] sw[3]}
  single rise {sw[0]}
} {
  puts "skew $name [output_skew $edge [get_ports $ports]]"
}

report_checks -rise_from [get_clocks clk] -to [get_ports {sw[1]}] -path_delay max -digits 4
report_checks -rise_from [get_clocks clk] -to [get_ports {sw[0]}] -path_delay min -digits 4
