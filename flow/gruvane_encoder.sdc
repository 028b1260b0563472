source /opt/signoff/sdc.tcl

create_clock -name clk -period 4.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {therm[*] rst_n}]
set_load 0.010 [all_outputs]

# port budgets count from the registers' mean clock arrival once the tree is built
set outside [at_mean_arrival clk]

# the latest comparator latched 3.11 ns after the sampling edge at slow_cold in the converting run,
# and therm crosses the array to the encoder, so it settles by 3.2 ns. the SR latches hold until
# the next strobe, 1.0 ns after the edge at the earliest
set_input_delay {*}$outside -max 3.2 [get_ports {therm[*]}]
set_input_delay {*}$outside -min 1.0 [get_ports {therm[*]}]

# the consumer of code gets half the period for its wiring and setup
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# rst_n is asynchronous. its release is bounded to one period and has no hold check
set_max_delay 4.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
