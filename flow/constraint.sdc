# Self-test controller beside the sram32x8 macro, 100 MHz

# Setup and hold of the macro's inputs, worst over ADDR, DIN, WE and TM at
# ss_cold and fs_cold (make setup-hold, doc/setup_hold.md). The hold is
# negative: an input may change 40 ps before the edge.
set macro_setup_ns 0.22
set macro_hold_ns -0.04

set clk_period 10.0

# macro DOUT after CLK: worst access (ss_cold) and fastest (fs_cold), read bench with the extracted slice
set macro_access_max_ns 2.74
set macro_access_min_ns 1.27

# functional port and tester side of the controller
set system_input_max_ns 2.0
set system_input_min_ns 0.0
set system_output_max_ns 2.0
set system_output_min_ns 0.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

set_max_fanout 8 [current_design]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set memory_inputs [get_ports {mem_addr[*] mem_din[*] mem_we mem_tm}]
set memory_dout [get_ports {mem_dout[*]}]
set system_inputs [get_ports {rst_n start addr[*] din[*] we tm}]
set system_outputs [get_ports {done fail fail_addr[*]}]

# The macro's CLK is a sink of the same tree, so every port counts from the
# registers' mean clock arrival once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set_input_delay {*}$outside -max $macro_access_max_ns $memory_dout
set_input_delay {*}$outside -min $macro_access_min_ns $memory_dout
set_input_delay {*}$outside -max $system_input_max_ns $system_inputs
set_input_delay {*}$outside -min $system_input_min_ns $system_inputs

set_output_delay {*}$outside -max $macro_setup_ns $memory_inputs
set_output_delay {*}$outside -min [expr {-$macro_hold_ns}] $memory_inputs
set_output_delay {*}$outside -max $system_output_max_ns $system_outputs
set_output_delay {*}$outside -min $system_output_min_ns $system_outputs
