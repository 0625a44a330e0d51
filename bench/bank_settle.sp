ENKOR bank DAC currents when every column steps at once
.include ../ip/enkor_bank.spice
.include bank_code.spice

* supplies and bias, IBIAS stepped on at 2 us
Vvdda vdda 0 {vdd}
Vvddd vddd 0 {vddd}
Vvssa vssa 0 0
Ibias 0 ibias dc 10u PULSE(0 10u 2u 100n 100n 1 2)
Rbias_shunt ibias 0 10Meg
Vref vref_source 0 1.5
Rref vref_source vref 1k

* filter bypass closed through start-up and opened 100 us after IBIAS
Vsettle settle_source 0 PWL(0 {vddd} 102u {vddd} 102.05u 0)
Rsettle settle_source bias_settle 1k

* RST low, high gain, H off, comparator idle
Vrst rst_source 0 0
Rrst rst_source rst 1k
Vclk clk_source 0 0
Rclk clk_source cmp_clk 1k
Vh h_source 0 0
Rh h_source h 1k
Vg g_source 0 0
Rg g_source g 1k

* Columns held 20 mV below VREF with their 20 pF, so every INT rests at its
* upper rail and each column's DAC current flows in its own source
Vcol0 col0_source 0 1.48
Vcol1 col1_source 0 1.48
Vcol2 col2_source 0 1.48
Vcol3 col3_source 0 1.48
Vcol4 col4_source 0 1.48
Vcol5 col5_source 0 1.48
Vcol6 col6_source 0 1.48
Vcol7 col7_source 0 1.48
Rcol0 col0_source col0 100
Rcol1 col1_source col1 100
Rcol2 col2_source col2 100
Rcol3 col3_source col3 100
Rcol4 col4_source col4 100
Rcol5 col5_source col5 100
Rcol6 col6_source col6 100
Rcol7 col7_source col7 100
Ccol0 col0 0 20p
Ccol1 col1 0 20p
Ccol2 col2 0 20p
Ccol3 col3 0 20p
Ccol4 col4 0 20p
Ccol5 col5 0 20p
Ccol6 col6 0 20p
Ccol7 col7 0 20p

* Codes: every column steps from 0 to 64 at 120 us. At 200 us columns 0 to 6
* return to 0, and at 280 us they step to 127 while column 7, the farthest
* from the pads, holds 64.
Xcode0 t6_0 t5_0 t4_0 t3_0 t2_0 t1_0 t0_0 b3_0 b2_0 b1_0 b0_0 code_step c0=0 c1=64 c2=0 c3=127 t1=120u t2=200u t3=280u
Xcode1 t6_1 t5_1 t4_1 t3_1 t2_1 t1_1 t0_1 b3_1 b2_1 b1_1 b0_1 code_step c0=0 c1=64 c2=0 c3=127 t1=120u t2=200u t3=280u
Xcode2 t6_2 t5_2 t4_2 t3_2 t2_2 t1_2 t0_2 b3_2 b2_2 b1_2 b0_2 code_step c0=0 c1=64 c2=0 c3=127 t1=120u t2=200u t3=280u
Xcode3 t6_3 t5_3 t4_3 t3_3 t2_3 t1_3 t0_3 b3_3 b2_3 b1_3 b0_3 code_step c0=0 c1=64 c2=0 c3=127 t1=120u t2=200u t3=280u
Xcode4 t6_4 t5_4 t4_4 t3_4 t2_4 t1_4 t0_4 b3_4 b2_4 b1_4 b0_4 code_step c0=0 c1=64 c2=0 c3=127 t1=120u t2=200u t3=280u
Xcode5 t6_5 t5_5 t4_5 t3_5 t2_5 t1_5 t0_5 b3_5 b2_5 b1_5 b0_5 code_step c0=0 c1=64 c2=0 c3=127 t1=120u t2=200u t3=280u
Xcode6 t6_6 t5_6 t4_6 t3_6 t2_6 t1_6 t0_6 b3_6 b2_6 b1_6 b0_6 code_step c0=0 c1=64 c2=0 c3=127 t1=120u t2=200u t3=280u
Xcode7 t6_7 t5_7 t4_7 t3_7 t2_7 t1_7 t0_7 b3_7 b2_7 b1_7 b0_7 code_step c0=0 c1=64 c2=64 c3=64 t1=120u t2=200u t3=280u

Xbank col0 col1 col2 col3 col4 col5 col6 col7 out0 out1 out2 out3 out4 out5 out6 out7 vref ibias rst
+ cmp_clk cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6 cmp7 t6_0 t5_0 t4_0 t3_0 t2_0 t1_0 t0_0 b3_0 b2_0 b1_0
+ b0_0 t6_1 t5_1 t4_1 t3_1 t2_1 t1_1 t0_1 b3_1 b2_1 b1_1 b0_1 t6_2 t5_2 t4_2 t3_2 t2_2 t1_2 t0_2
+ b3_2 b2_2 b1_2 b0_2 t6_3 t5_3 t4_3 t3_3 t2_3 t1_3 t0_3 b3_3 b2_3 b1_3 b0_3 t6_4 t5_4 t4_4 t3_4
+ t2_4 t1_4 t0_4 b3_4 b2_4 b1_4 b0_4 t6_5 t5_5 t4_5 t3_5 t2_5 t1_5 t0_5 b3_5 b2_5 b1_5 b0_5 t6_6
+ t5_6 t4_6 t3_6 t2_6 t1_6 t0_6 b3_6 b2_6 b1_6 b0_6 t6_7 t5_7 t4_7 t3_7 t2_7 t1_7 t0_7 b3_7 b2_7
+ b1_7 b0_7 h g bias_settle vdda vddd vssa enkor_bank

* comparator and output loads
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

.option klu noopiter

.control
set noaskquit
save i(Vcol0) i(Vcol1) i(Vcol2) i(Vcol3) i(Vcol4) i(Vcol5) i(Vcol6) i(Vcol7)
tran 0.1u 292u

* Each column's DAC current 10 us after the common step against its value
* 79 us after it, and the drift over the last 10 us of that hold
let bank_settle_na = 0
let hold_drift_na = 0
foreach k 0 1 2 3 4 5 6 7
  let sink = -i(Vcol$k)
  meas tran early find sink at=130u
  meas tran late find sink at=199u
  meas tran before_late find sink at=189u
  let settle = abs(early - late) * 1e9
  let drift = abs(late - before_late) * 1e9
  echo "settle_na_$k = $&settle"
  let bank_settle_na = max(bank_settle_na, settle)
  let hold_drift_na = max(hold_drift_na, drift)
end
echo "bank_settle_na = $&bank_settle_na"
echo "hold_drift_na = $&hold_drift_na"

* Column 7 holding 64 while the other seven step from 0 to 127
let victim = -i(Vcol7)
meas tran victim_before find victim at=279.9u
meas tran victim_after find victim at=290u
meas tran victim_high max victim from=280u to=290u
meas tran victim_low min victim from=280u to=290u
let hold_move_na = abs(victim_after - victim_before) * 1e9
let hold_peak_na = max(victim_high - victim_before, victim_before - victim_low) * 1e9
echo "hold_move_na = $&hold_move_na"
echo "hold_peak_na = $&hold_peak_na"
.endc
.end
