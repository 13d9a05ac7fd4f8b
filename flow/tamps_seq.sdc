# tamps_seq constraints
current_design tamps_seq

# The tester's TCLK is at most a few MHz; 20 ns keeps the margin visible.
set clk_period 20.0
create_clock -name tclk -period $clk_period [get_ports TCLK]
set_clock_uncertainty 0.2 [get_clocks tclk]
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [get_clocks tclk]
}

# pads and the analog loads
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# CODE is static in normal mode, and TEST, PD and the bias start-up flag assert the reset asynchronously
set_false_path -from [get_ports {CODE[*] TEST PD STARTUP}]

# the tree levels and the select, read by the analog blocks within a period
set_output_delay [expr {$clk_period * 0.5}] -clock tclk [get_ports {D[*] DB[*] SEL SELB}]
set_output_delay -min 0.0 -clock tclk [get_ports {D[*] DB[*] SEL SELB}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
