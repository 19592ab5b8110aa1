set clk_period 1000

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

set async_inputs [get_ports {rst_n pd recal bg_ok test_short}]
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# dec comes from our own strobe through the latch and a level shifter
set_input_delay -clock clk -max 400 [get_ports dec]
set_input_delay -clock clk -min 10 [get_ports dec]

set_input_delay -clock clk 0 $async_inputs
set_output_delay -clock clk -max 200 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# The asynchronous inputs pass two-flop synchronisers, so only a bound on
# their delay is kept and no hold check.
set_max_delay 100 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# 5% derates
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05
