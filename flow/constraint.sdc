# SAR control constraints

current_design sar_control

set period 71.4
set input_ports [list [get_ports dec]]
set output_ports [all_outputs]

# Clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# Drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 $output_ports
set_max_fanout 8 [current_design]

# Decision from the latch
# DEC follows the falling clock edge by up to 25 ns (latch decision, SR latch and buffer).
set_input_delay -clock clk -clock_fall -max 25.0 $input_ports
set_input_delay -clock clk -clock_fall -min 0.0 $input_ports

# Outputs to the analog blocks
set_output_delay -clock clk -max 10.0 $output_ports
set_output_delay -clock clk -min 0.0 $output_ports

# Reset input
# RST_N is asynchronous and only reaches the synchroniser, so it keeps a bound and loses its hold check.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
