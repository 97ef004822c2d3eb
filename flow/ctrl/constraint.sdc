current_design ctrl

# 20 MHz for 2.5 MS/s; the flow script also times 40 MHz through CTRL_PERIOD
set ctrl_period 50.0
if {[info exists ::env(CTRL_PERIOD)]} {
  set ctrl_period $::env(CTRL_PERIOD)
}
set half [expr {$ctrl_period / 2.0}]

create_clock -name clk -period $ctrl_period -waveform [list 0 $half] [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.3 [get_clocks clk]

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# decisions
# The comparators fire on the falling edge through the cmp_clk output, a kit buffer and a
# dac_driver, whose slow make puts their clock at mid-swing about 6 ns after the edge at ss_hot.
# A decision at 0.5 LSB takes 12.6 ns more there, and a hard one can come 2 ns after the edge.
set decisions [get_ports {dec_th1 dec_mid dec_th2}]
set_input_delay -max 20.0 -clock clk -clock_fall $decisions
set_input_delay -min 2.0 -clock clk -clock_fall $decisions

# switch controls, result and done
# The whole-circuit decks run the controller with no delay of its own, so its clock-to-output
# delay comes out of the 20 ns in which a copy must settle. An output must reach its kit buffer
# within 2 ns of the edge that launched it, and since outputs move on both edges, each is held
# to the edge after its own.
set output_budget 2.0
set_output_delay [expr {$half - $output_budget}] -clock clk [all_outputs]
set_output_delay [expr {$half - $output_budget}] -clock clk -clock_fall -add_delay [all_outputs]

# rst_n releases through the rst_sync pair, and every other flop holds its reset value
# until rst_ok rises; trim is a tester pin registered once on each edge before any use
set_false_path -from [get_ports {rst_n trim}]
