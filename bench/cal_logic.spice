* ENKOR calibration logic in d_cosim

.subckt cal_logic CLK RST_N CAL_START LINE_START GAIN_LOW CMP RST CMP_CLK T6 T5 T4 T3 T2 T1 T0 B3 B2 B1 B0 H G
+ BIAS_SETTLE CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 CAL_DONE CAL_RANGE VDDD

* Sense inputs at VDDD/2
* Thresholds and output levels follow the vddd parameter, not the VDDD node,
* so a bench that ramps VDDD still sees full-swing logic from the start.
ain [CLK RST_N CAL_START LINE_START GAIN_LOW CMP] [clk_d rst_n_d cal_start_d line_start_d gain_low_d cmp_d] cal_in
.model cal_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1n fall_delay=1n

* Run enkor_cal in Icarus
* Ports go in declaration order, inputs then outputs, vectors MSB first.
alogic [clk_d rst_n_d cal_start_d line_start_d gain_low_d cmp_d]
+ [rst_d cmp_clk_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d b3_d b2_d b1_d b0_d h_d g_d bias_settle_d
+ code6_d code5_d code4_d code3_d code2_d code1_d code0_d cal_done_d cal_range_d] cal_rtl
.model cal_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/enkor_cal.vvp"] delay=2n

* Drive outputs at VDDD levels
aout [rst_d cmp_clk_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d b3_d b2_d b1_d b0_d h_d g_d bias_settle_d
+ code6_d code5_d code4_d code3_d code2_d code1_d code0_d cal_done_d cal_range_d]
+ [rst_a cmp_clk_a t6_a t5_a t4_a t3_a t2_a t1_a t0_a b3_a b2_a b1_a b0_a h_a g_a bias_settle_a
+ code6_a code5_a code4_a code3_a code2_a code1_a code0_a cal_done_a cal_range_a] cal_out
.model cal_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=5n t_fall=5n

* Source impedance of the output cells
Rrst rst_a RST 1k
Rcmp_clk cmp_clk_a CMP_CLK 1k
Rt6 t6_a T6 1k
Rt5 t5_a T5 1k
Rt4 t4_a T4 1k
Rt3 t3_a T3 1k
Rt2 t2_a T2 1k
Rt1 t1_a T1 1k
Rt0 t0_a T0 1k
Rb3 b3_a B3 1k
Rb2 b2_a B2 1k
Rb1 b1_a B1 1k
Rb0 b0_a B0 1k
Rh h_a H 1k
Rg g_a G 1k
Rbias_settle bias_settle_a BIAS_SETTLE 1k
Rcode6 code6_a CODE6 1k
Rcode5 code5_a CODE5 1k
Rcode4 code4_a CODE4 1k
Rcode3 code3_a CODE3 1k
Rcode2 code2_a CODE2 1k
Rcode1 code1_a CODE1 1k
Rcode0 code0_a CODE0 1k
Rcal_done cal_done_a CAL_DONE 1k
Rcal_range cal_range_a CAL_RANGE 1k

.ends cal_logic
