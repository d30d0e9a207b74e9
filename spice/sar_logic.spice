.subckt sar_logic rst_n cmp clk_dly done cal strobe_en sign m5 m4 m3 m2 m1 m0 vdd vss

* input buffers
xbuf_rst rst_n_buf rst_n vdd vss sg13g2_buf_1 ; unit cell, one gate load on the reset line
xbuf_cmp cmp_buf cmp vdd vss sg13g2_buf_1 ; unit cell, light load on the latch output
xbuf_clk clk_buf clk_dly vdd vss sg13g2_buf_1 ; unit cell, keeps the delay line's RC unloaded

* analog to digital
abridge_in [rst_n_buf cmp_buf clk_buf] [rst_n_d cmp_d clk_d] sar_logic_in ; one bridge per input, threshold at mid-supply
.model sar_logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p)

* search logic
* the delay is the routed logic's latest clock to output, clock tree and 5 % derate included, at
* the slow liberty corner of the flow's timing reports (report.tcl in the ci run on ed9d1d9: 0.82 ns,
* against 0.51 ns at typ and 0.34 ns at fast), because the latest code change leaves each trial the
* least time to settle
acosim [rst_n_d cmp_d clk_d] [done_d cal_d strobe_en_d sign_d m5_d m4_d m3_d m2_d m1_d m0_d] sar_logic_trim
.model sar_logic_trim d_cosim(simulation="$ROOT/build/logic/sar_trim_cosim.so" delay=820p)

* digital to analog
abridge_out [done_d cal_d strobe_en_d sign_d m5_d m4_d m3_d m2_d m1_d m0_d]
+ [done_a cal_a strobe_en_a sign_a m5_a m4_a m3_a m2_a m1_a m0_a] sar_logic_out ; 50 ps edges as from a kit flop
.model sar_logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)

* output buffers
xbuf_done done done_a vdd vss sg13g2_buf_1 ; unit cell, the catch-up switches and the half unit, near 80 fF
xbuf_cal cal cal_a vdd vss sg13g2_buf_1 ; unit cell, calibration switch gates are small
xbuf_strobe strobe_en strobe_en_a vdd vss sg13g2_buf_1 ; unit cell, one gate in the clock buffer
xbuf_sign sign sign_a vdd vss sg13g2_buf_1 ; unit cell, one inverter and two gates of the DAC sign cross-switch
xbuf_m5 m5 m5_a vdd vss sg13g2_buf_1 ; unit cell, DAC bit switches are minimum size
xbuf_m4 m4 m4_a vdd vss sg13g2_buf_1 ; unit cell, DAC bit switches are minimum size
xbuf_m3 m3 m3_a vdd vss sg13g2_buf_1 ; unit cell, DAC bit switches are minimum size
xbuf_m2 m2 m2_a vdd vss sg13g2_buf_1 ; unit cell, DAC bit switches are minimum size
xbuf_m1 m1 m1_a vdd vss sg13g2_buf_1 ; unit cell, DAC bit switches are minimum size
xbuf_m0 m0 m0_a vdd vss sg13g2_buf_1 ; unit cell, DAC bit switches are minimum size

.ends sar_logic
