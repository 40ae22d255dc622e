source /opt/signoff/sdc.tcl

# CLOCK
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs] ;# buf_2 input and its wire

# DERATES
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# PORT BUDGETS
# cmp follows dec from the register edge through the comparator, and is read two cycles
# later, so the analog side is given half a period on either side.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 500 [get_ports cmp]
set_input_delay {*}$outside -min 0 [get_ports cmp]
set_output_delay {*}$outside -max 500 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# ASYNCHRONOUS ENABLE
# en clears every flop directly and is released through the two-flop synchroniser, so it
# is bounded from the pin rather than timed against clk. 5 ns leaves room for clear to Q
# within the 10 ns in which the reset tests expect normal mode.
set_max_delay 5 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]
