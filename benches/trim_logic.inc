* KIT CELLS BETWEEN THE PINS AND THE LOGIC
* Each deck joins the logic's lines (trim0_l and so on) to the amplifier's.
xbclk clk_pad 0 0 vccd vccd clk_b sky130_fd_sc_hd__buf_2
xben en_pad 0 0 vccd vccd en_b sky130_fd_sc_hd__buf_2
xbcmp cmp 0 0 vccd vccd cmp_b sky130_fd_sc_hd__buf_2
xbgi0 gain_pad0 0 0 vccd vccd gain_in0_b sky130_fd_sc_hd__buf_2
xbgi1 gain_pad1 0 0 vccd vccd gain_in1_b sky130_fd_sc_hd__buf_2
xbgi2 gain_pad2 0 0 vccd vccd gain_in2_b sky130_fd_sc_hd__buf_2
xbt0 trim0_a 0 0 vccd vccd trim0_l sky130_fd_sc_hd__buf_2
xbt1 trim1_a 0 0 vccd vccd trim1_l sky130_fd_sc_hd__buf_2
xbt2 trim2_a 0 0 vccd vccd trim2_l sky130_fd_sc_hd__buf_2
xbt3 trim3_a 0 0 vccd vccd trim3_l sky130_fd_sc_hd__buf_2
xbt4 trim4_a 0 0 vccd vccd trim4_l sky130_fd_sc_hd__buf_2
xbt5 trim5_a 0 0 vccd vccd trim5_l sky130_fd_sc_hd__buf_2
xbcal cal_a 0 0 vccd vccd cal_l sky130_fd_sc_hd__buf_2
xbdec dec_a 0 0 vccd vccd dec_l sky130_fd_sc_hd__buf_2
xbhalf half_a 0 0 vccd vccd half_l sky130_fd_sc_hd__buf_2
xbdone done_a 0 0 vccd vccd done sky130_fd_sc_hd__buf_2
xbg0 gain0_a 0 0 vccd vccd gain0_l sky130_fd_sc_hd__buf_2
xbg1 gain1_a 0 0 vccd vccd gain1_l sky130_fd_sc_hd__buf_2
xbg2 gain2_a 0 0 vccd vccd gain2_l sky130_fd_sc_hd__buf_2

* TRIM SEARCH IN VERILATOR
* d_cosim takes each vector's bits most significant first.
abridge_in [gain_in2_b gain_in1_b gain_in0_b cmp_b en_b clk_b]
+ [gain_in2_d gain_in1_d gain_in0_d cmp_d en_d clk_d] logic_in
alogic [gain_in2_d gain_in1_d gain_in0_d cmp_d en_d clk_d]
+ [gain2_d gain1_d gain0_d done_d half_d dec_d cal_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] trim_sar
abridge_out [gain2_d gain1_d gain0_d done_d half_d dec_d cal_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [gain2_a gain1_a gain0_a done_a half_a dec_a cal_a trim5_a trim4_a trim3_a trim2_a trim1_a trim0_a] logic_out
.model logic_in adc_bridge (in_low=0.7 in_high=0.9 rise_delay=1n fall_delay=1n)
.model logic_out dac_bridge (out_low=0 out_high={vccd} out_undef={vccd/2} input_load=1f t_rise=1n t_fall=1n)
.model trim_sar d_cosim simulation="$ROOT/build/cosim/trim_sar_cosim.so"
