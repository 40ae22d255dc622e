* SUPPLIES FROM ZERO
* The trim unit's bias (ubias) slews down for about 8 us after VDDA is up at tt, so EN waits
* 14 us for a settled buffer and trim step.
.param t_en = 14.3u
Vdda vdda 0 pwl(0 0 2u {vdd})
Vccd vccd 0 pwl(0 0 1u 0 3u {vccd})

* IBIAS 10 UA FROM A 10 MOHM SOURCE
Ibias 0 ibias pwl(0 0 2u 10u)
Rbias ibias 0 10meg

* CLOCK AND ENABLE THROUGH 200 OHM, 2 NS EDGES
Vclk clk_src 0 pulse(0 {vccd} 2u 2n 2n 498n 1u)
Rclk clk_src clk_pad 200
Ven en_src 0 pwl(0 0 {t_en} 0 {t_en + 2n} {vccd})
Ren en_src en_pad 200

* GAIN CODE AND PGA_REF
* Each deck sets gain_code (0 for the op-amp), pga_ref and vin, the level that INP moves to,
* before it includes this file. In PGA mode INP waits at PGA_REF from the start.
.param gain_b0 = {gain_code - 2 * floor(gain_code / 2)}
.param gain_b1 = {floor(gain_code / 2) - 2 * floor(gain_code / 4)}
.param gain_b2 = {floor(gain_code / 4)}
Vgp0 gain_pad0 0 {vccd * gain_b0}
Vgp1 gain_pad1 0 {vccd * gain_b1}
Vgp2 gain_pad2 0 {vccd * gain_b2}
Vpgaref pga_ref 0 {pga_ref}

* USER BUFFER INTO 100 PF || 25 KOHM
* INP starts at vstart and moves to vin while calibration holds the pins open
Vinp inp_src 0 pwl(0 {gain_code > 0 ? pga_ref : vstart} {t_en + 1.7u} {gain_code > 0 ? pga_ref : vstart} {t_en + 1.71u} {vin})
Rinp inp_src inp 1k
Cload out 0 100p
Rload out 0 25k

xdut vdda vccd 0 inp out out ibias trim0 trim1 trim2 trim3 trim4 trim5 cal dec half cmp gain0 gain1 gain2 pga_ref gastrimamp

* KIT CELLS BETWEEN THE PINS AND THE LOGIC
xbclk clk_pad 0 0 vccd vccd clk_b sky130_fd_sc_hd__buf_2
xben en_pad 0 0 vccd vccd en_b sky130_fd_sc_hd__buf_2
xbcmp cmp 0 0 vccd vccd cmp_b sky130_fd_sc_hd__buf_2
xbgi0 gain_pad0 0 0 vccd vccd gain_in0_b sky130_fd_sc_hd__buf_2
xbgi1 gain_pad1 0 0 vccd vccd gain_in1_b sky130_fd_sc_hd__buf_2
xbgi2 gain_pad2 0 0 vccd vccd gain_in2_b sky130_fd_sc_hd__buf_2
xbt0 trim0_a 0 0 vccd vccd trim0 sky130_fd_sc_hd__buf_2
xbt1 trim1_a 0 0 vccd vccd trim1 sky130_fd_sc_hd__buf_2
xbt2 trim2_a 0 0 vccd vccd trim2 sky130_fd_sc_hd__buf_2
xbt3 trim3_a 0 0 vccd vccd trim3 sky130_fd_sc_hd__buf_2
xbt4 trim4_a 0 0 vccd vccd trim4 sky130_fd_sc_hd__buf_2
xbt5 trim5_a 0 0 vccd vccd trim5 sky130_fd_sc_hd__buf_2
xbcal cal_a 0 0 vccd vccd cal sky130_fd_sc_hd__buf_2
xbdec dec_a 0 0 vccd vccd dec sky130_fd_sc_hd__buf_2
xbhalf half_a 0 0 vccd vccd half sky130_fd_sc_hd__buf_2
xbdone done_a 0 0 vccd vccd done sky130_fd_sc_hd__buf_2
xbg0 gain0_a 0 0 vccd vccd gain0 sky130_fd_sc_hd__buf_2
xbg1 gain1_a 0 0 vccd vccd gain1 sky130_fd_sc_hd__buf_2
xbg2 gain2_a 0 0 vccd vccd gain2 sky130_fd_sc_hd__buf_2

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
