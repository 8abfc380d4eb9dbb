# wadtia_seq: 10 MHz tester clock
set clk_period 100
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# Ports
# The tester's levels and ready are asynchronous, and the outputs go to
# analog switches, so the budgets only keep every path bounded.
set inputs [get_ports {rst_n pd_in test ready}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_input_delay -clock clk -max 20 $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max 20 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_load 0.01 [all_outputs]

# 5 % derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
