ENKOR bank calibration: eight columns searched in step by one sequencer
.include ../ip/enkor_bank.spice
.include pixel.spice
.include bank_cal_logic.spice

.param isig=1n
.param cf_nominal=10p

* Pedestals spread from 0.2 to 1.2 uA in seven steps, interleaved so that
* neighbours differ by 0.43 uA or more and the highest sits at column 7,
* farthest from the bias
.param iped_step={1u/7}

* Supplies, logic first. The logic supply's node is not named vddd, because
* ngspice renames an instance line's node from the 100th on that shares a
* parameter's name.
Vvddd vdd_logic 0 PWL(0 0 10u {vddd})
Vvdda vdda 0 PWL(0 0 10u 0 30u {vdd})
Vvssa vssa 0 0

* Bias current, ramped on once the analog supply is up, as in the channel's
* calibration bench
Ibias 0 ibias PWL(0 0 30u 0 35u 10u)
Rbias_shunt ibias 0 10Meg

* Reference, decoupled on chip
Vref vref_source 0 PWL(0 0 10u 0 30u 1.5)
Rref vref_source vref 1k

* Panel controller, timed as the channel's calibration bench
Vclk clk_source 0 PULSE(0 {vddd} 2.5u 50n 50n 2.45u 5u)
Rclk clk_source clk 1k
Vrst_n rst_n_source 0 PWL(0 0 15u 0 15.01u {vddd})
Rrst_n rst_n_source rst_n 1k
Vcal_start cal_start_source 0 PWL(0 0 135u 0 135.01u {vddd} 145u {vddd} 145.01u 0)
Rcal_start cal_start_source cal_start 1k
Vline line_source 0 PULSE(0 {vddd} 930u 10n 10n 20u 200u)
Rline line_source line_start 1k
Vgain_low gain_low_source 0 0
Rgain_low gain_low_source gain_low 1k

* Dark row selected from power-up, and one exposure of 1 nA in every column
* 95.5 us into the first line
Vsel sel 0 PWL(0 0 40u 0 41u 1)
Vexpo expo 0 PWL(0 0 {t_light} 0 {t_light+1u} 1)
.param t_light=1048u

Xpixel0 col0 sel expo pixel iped={0.2u + 0*iped_step} isig={isig}
Xpixel1 col1 sel expo pixel iped={0.2u + 4*iped_step} isig={isig}
Xpixel2 col2 sel expo pixel iped={0.2u + 1*iped_step} isig={isig}
Xpixel3 col3 sel expo pixel iped={0.2u + 5*iped_step} isig={isig}
Xpixel4 col4 sel expo pixel iped={0.2u + 2*iped_step} isig={isig}
Xpixel5 col5 sel expo pixel iped={0.2u + 6*iped_step} isig={isig}
Xpixel6 col6 sel expo pixel iped={0.2u + 3*iped_step} isig={isig}
Xpixel7 col7 sel expo pixel iped={0.2u + 7*iped_step} isig={isig}

Xbank col0 col1 col2 col3 col4 col5 col6 col7 out0 out1 out2 out3 out4 out5 out6 out7 vref ibias rst
+ cmp_clk cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6 cmp7 t6_0 t5_0 t4_0 t3_0 t2_0 t1_0 t0_0 b3_0 b2_0 b1_0
+ b0_0 t6_1 t5_1 t4_1 t3_1 t2_1 t1_1 t0_1 b3_1 b2_1 b1_1 b0_1 t6_2 t5_2 t4_2 t3_2 t2_2 t1_2 t0_2
+ b3_2 b2_2 b1_2 b0_2 t6_3 t5_3 t4_3 t3_3 t2_3 t1_3 t0_3 b3_3 b2_3 b1_3 b0_3 t6_4 t5_4 t4_4 t3_4
+ t2_4 t1_4 t0_4 b3_4 b2_4 b1_4 b0_4 t6_5 t5_5 t4_5 t3_5 t2_5 t1_5 t0_5 b3_5 b2_5 b1_5 b0_5 t6_6
+ t5_6 t4_6 t3_6 t2_6 t1_6 t0_6 b3_6 b2_6 b1_6 b0_6 t6_7 t5_7 t4_7 t3_7 t2_7 t1_7 t0_7 b3_7 b2_7
+ b1_7 b0_7 h g bias_settle vdda vdd_logic vssa enkor_bank

Xlogic clk rst_n cal_start line_start gain_low cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6 cmp7 rst cmp_clk
+ t6_0 t5_0 t4_0 t3_0 t2_0 t1_0 t0_0 b3_0 b2_0 b1_0 b0_0 t6_1 t5_1 t4_1 t3_1 t2_1 t1_1 t0_1 b3_1
+ b2_1 b1_1 b0_1 t6_2 t5_2 t4_2 t3_2 t2_2 t1_2 t0_2 b3_2 b2_2 b1_2 b0_2 t6_3 t5_3 t4_3 t3_3 t2_3
+ t1_3 t0_3 b3_3 b2_3 b1_3 b0_3 t6_4 t5_4 t4_4 t3_4 t2_4 t1_4 t0_4 b3_4 b2_4 b1_4 b0_4 t6_5 t5_5
+ t4_5 t3_5 t2_5 t1_5 t0_5 b3_5 b2_5 b1_5 b0_5 t6_6 t5_6 t4_6 t3_6 t2_6 t1_6 t0_6 b3_6 b2_6 b1_6
+ b0_6 t6_7 t5_7 t4_7 t3_7 t2_7 t1_7 t0_7 b3_7 b2_7 b1_7 b0_7 h g bias_settle code6_0 code5_0
+ code4_0 code3_0 code2_0 code1_0 code0_0 code6_1 code5_1 code4_1 code3_1 code2_1 code1_1 code0_1
+ code6_2 code5_2 code4_2 code3_2 code2_2 code1_2 code0_2 code6_3 code5_3 code4_3 code3_3 code2_3
+ code1_3 code0_3 code6_4 code5_4 code4_4 code3_4 code2_4 code1_4 code0_4 code6_5 code5_5 code4_5
+ code3_5 code2_5 code1_5 code0_5 code6_6 code5_6 code4_6 code3_6 code2_6 code1_6 code0_6 code6_7
+ code5_7 code4_7 code3_7 code2_7 code1_7 code0_7 cal_done cal_range0 cal_range1 cal_range2
+ cal_range3 cal_range4 cal_range5 cal_range6 cal_range7 bank_cal_logic

* Comparator and output loads
Ccmp0 cmp0 0 20f
Ccmp1 cmp1 0 20f
Ccmp2 cmp2 0 20f
Ccmp3 cmp3 0 20f
Ccmp4 cmp4 0 20f
Ccmp5 cmp5 0 20f
Ccmp6 cmp6 0 20f
Ccmp7 cmp7 0 20f
Cout0 out0 0 10p
Cout1 out1 0 10p
Cout2 out2 0 10p
Cout3 out3 0 10p
Cout4 out4 0 10p
Cout5 out5 0 10p
Cout6 out6 0 10p
Cout7 out7 0 10p

.csparam isig_amps={isig}
.csparam cf_farads={cf_nominal}
.csparam t_light_edge={t_light}

* Factor with KLU, and hold the time step to 2 us as the channel's
* calibration bench does for the filtered gate line
.option klu
.tran 1u 1138u 0 2u
.save v(rst) v(cal_done) v(vdd_logic)
.save v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(col0) v(col1) v(col2)
+ v(col3) v(col4) v(col5) v(col6) v(col7)
.save v(code0_0) v(code1_0) v(code2_0) v(code3_0) v(code4_0) v(code5_0) v(code6_0) v(code0_1)
+ v(code1_1) v(code2_1) v(code3_1) v(code4_1) v(code5_1) v(code6_1) v(code0_2) v(code1_2) v(code2_2)
+ v(code3_2) v(code4_2) v(code5_2) v(code6_2) v(code0_3) v(code1_3) v(code2_3) v(code3_3) v(code4_3)
+ v(code5_3) v(code6_3) v(code0_4) v(code1_4) v(code2_4) v(code3_4) v(code4_4) v(code5_4) v(code6_4)
+ v(code0_5) v(code1_5) v(code2_5) v(code3_5) v(code4_5) v(code5_5) v(code6_5) v(code0_6) v(code1_6)
+ v(code2_6) v(code3_6) v(code4_6) v(code5_6) v(code6_6) v(code0_7) v(code1_7) v(code2_7) v(code3_7)
+ v(code4_7) v(code5_7) v(code6_7) v(cal_range0) v(cal_range1) v(cal_range2) v(cal_range3)
+ v(cal_range4) v(cal_range5) v(cal_range6) v(cal_range7)

.control
set xtrtol=7
run

* Find the line's release at half the logic supply. The dark window starts
* 10 us after it and ends at the exposure edge at the latest, the light
* window takes 85 us from 4 us after the edge.
meas tran vddd_level find v(vdd_logic) at=100u
let rst_threshold = vddd_level / 2
meas tran t_dark when v(rst)=$&rst_threshold fall=8
let dark_a = t_dark + 10u
let dark_c = min(dark_a + 85u, t_light_edge)
let lit_a = t_light_edge + 4u
let lit_c = lit_a + 85u
meas tran done_level find v(cal_done) at=$&dark_a
let cal_done = 0
if done_level > 0.5
  let cal_done = 1
end
echo "cal_done = $&cal_done"

* Each column's residual, signal, code and range flag, as the channel's
* calibration bench reads them. The code lines are spelled through $joint,
* since ngspice would read $bit_ as one variable.
set joint = _
let residual_worst = 0
let col_worst = 0
foreach column 0 1 2 3 4 5 6 7
  meas tran out_dark_a find v(out$column) at=$&dark_a
  meas tran out_dark_c find v(out$column) at=$&dark_c
  meas tran out_lit_a find v(out$column) at=$&lit_a
  meas tran out_lit_c find v(out$column) at=$&lit_c
  meas tran col_max max v(col$column)
  let dark_slope = (out_dark_c - out_dark_a) / (dark_c - dark_a)
  let lit_slope = (out_lit_c - out_lit_a) / (lit_c - lit_a)
  let residual_na = abs(dark_slope / (dark_slope - lit_slope)) * isig_amps * 1e9
  let signal_na = (dark_slope - lit_slope) * cf_farads * 1e9
  let residual_worst = max(residual_worst, residual_na)
  let col_worst = max(col_worst, col_max)
  let code = 0
  foreach bit 6 5 4 3 2 1 0
    meas tran code_bit_v find v(code$bit$joint$column) at=$&dark_a
    if code_bit_v > 0.5
      let code = code + 2^$bit
    end
  end
  meas tran range_level find v(cal_range$column) at=$&dark_a
  let cal_range = 0
  if range_level > 0.5
    let cal_range = 1
  end
  echo "residual_na_$column = $&residual_na"
  echo "signal_na_$column = $&signal_na"
  echo "code_$column = $&code"
  echo "cal_range_$column = $&cal_range"
end
echo "residual_na = $&residual_worst"
echo "col_max_v = $&col_worst"
.endc
.end
