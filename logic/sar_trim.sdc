current_design sar_trim

set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]

# The latch resolves 0.2 to 1 ns after the rising edge of the analog clock, and the
# delayed copy that reaches this clk pin follows that edge by 3.9 to 6.2 ns, so cmp
# settles 2.9 to 6 ns before the edge that samples it.
set_input_delay -clock clk -max [expr {$clk_period - 2.9}] [get_ports cmp]
set_input_delay -clock clk -min [expr {$clk_period - 6.0}] [get_ports cmp]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {cmp rst_n}]

# rst_n is asynchronous and only reaches the synchroniser and the sign flop
set_false_path -from [get_ports rst_n]

# Kit buffers at the analog pins take the outputs, which have the rest of the period. cal
# leaves a falling-edge flop, so it is timed over the half period to the next rising edge.
set_output_delay -clock clk 0 [all_outputs]
set_load 0.005 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
