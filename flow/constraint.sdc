current_design thinstep_logic

# CLOCK
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT DRIVE AND LOAD
# Each output is taken as 10 fF, a latch driver's input and its wire.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# INPUTS
# The baseband register launches d on the same edge. Its clock-to-output and the wire across
# are allowed a fifth of the period, and the earliest arrival is taken at the edge itself,
# because that register's clock can lead ours.
set_input_delay -max 4.0 -clock clk [get_ports d*]
set_input_delay -min 0.0 -clock clk [get_ports d*]

# The reset has no phase relation to clk, so its release is a false path. A release next to
# an edge can give one wrong sample only, because the register loads d again on the next edge.
set_false_path -from [get_ports rst_n]

# OUTPUTS
# The latch drivers need th and bn settled 9 ns after the rising edge.
# They close on the falling edge, so an output that changes after the rising edge is safe.
set_output_delay -max [expr {$clk_period - 9.0}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
