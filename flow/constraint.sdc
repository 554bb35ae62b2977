# The tester's 16 MHz clock on clk. The tester drives start and rst_n at falling clk edges, 2 ns early
# to 5 ns late at the pins, and strobes sdo and done at falling clk edges, with 5 ns setup and 2 ns hold.
create_clock -name clk -period 62.5 [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.05 [all_outputs]

set_input_delay -clock clk -clock_fall -max 5.0 [get_ports {start rst_n}]
set_input_delay -clock clk -clock_fall -min -2.0 [get_ports {start rst_n}]
set_output_delay -clock clk -clock_fall -max 5.0 [get_ports {sdo done}]
set_output_delay -clock clk -clock_fall -min -2.0 [get_ports {sdo done}]

# osc is the comparator's square of the ring, asynchronous to clk: it enters a two-flop synchroniser.
set_false_path -from [get_ports osc]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
