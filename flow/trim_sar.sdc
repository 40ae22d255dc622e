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
set flop_outputs [get_ports {trim[*] cal dec half done}]
set_input_delay {*}$outside -max 500 [get_ports cmp]
set_input_delay {*}$outside -min 0 [get_ports cmp]
set_output_delay {*}$outside -max 500 $flop_outputs
set_output_delay {*}$outside -min 0 $flop_outputs

# ASYNCHRONOUS ENABLE
# en clears every flop directly and is released through the two-flop synchroniser, so it
# is bounded from the pin rather than timed against clk. 5 ns leaves room for clear to Q
# within the 10 ns in which the reset tests expect normal mode.
set_max_delay 5 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# GAIN CODE
# gain follows gain_in through gates alone and is unclocked at both ends, so the path is
# bounded from pin to pin like en and left out of hold. The gain ports get no output
# delay, which would count against the bound.
set_max_delay 5 -from [get_ports {gain_in[*]}] -to [get_ports {gain[*]}]
set_false_path -hold -from [get_ports {gain_in[*]}]

# During a calibration gain comes from the held code's flops. That path gets the half
# period of the other flop outputs as a bound from the clock, for the same reason.
set_max_delay 500 -from [get_clocks clk] -to [get_ports {gain[*]}]
