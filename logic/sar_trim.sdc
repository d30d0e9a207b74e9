current_design sar_trim

set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]

# Analog timing from the timing bench at the four corners (schematic, CI run on ed9d1d9): the
# strobe follows the clk pin of clk_buf by 0.06 to 0.14 ns, the latch resolves a 10 uV input 0.44
# to 1.34 ns after the strobe, and the delayed copy that reaches this clk pin follows the clk pin by
# 3.95 to 6.46 ns.
# The window below holds those with margin, and the bench's rows hold the circuit to it. The
# earliest strobe and decision are taken as 0, which only lowers the hold-side input delay.
set strobe_max 0.2
set latch_max 1.6
set delayed_min 3.7
set delayed_max 6.8
set_input_delay -clock clk -max [expr {$clk_period - ($delayed_min - $strobe_max - $latch_max)}] [get_ports cmp]
set_input_delay -clock clk -min [expr {$clk_period - $delayed_max}] [get_ports cmp]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {cmp rst_n}]

# rst_n is asynchronous and only reaches the synchroniser and the sign flop
set_false_path -from [get_ports rst_n]

# Kit buffers at the analog pins take the outputs, which have the rest of the period. cal
# leaves a falling-edge flop, so it is timed over the half period to the next rising edge.
# The routed arrival at the outputs, clock tree included, is 0.28 to 0.82 ns after the clock
# edge over the fast and slow Liberty corners (report.tcl), and the d_cosim model of this
# module in the channel delays its outputs by the latest of these.
set_output_delay -clock clk 0 [all_outputs]
set_load 0.005 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
