ENKOR bank DAC currents with the gate line's filter bypassed and open
.include ../ip/enkor_bank.spice
.include bank_code.spice

* supplies and bias
Vvdda vdda 0 {vdd}
Vvddd vddd 0 {vddd}
Vvssa vssa 0 0
Ibias 0 ibias 10u
Rbias_shunt ibias 0 10Meg
Vref vref_source 0 1.5
Rref vref_source vref 1k

* filter bypass, open first
.param settle_level=0
Vsettle settle_source 0 {settle_level}
Rsettle settle_source bias_settle 1k

* RST low, high gain, H on, comparator idle
Vrst rst_source 0 0
Rrst rst_source rst 1k
Vclk clk_source 0 0
Rclk clk_source cmp_clk 1k
Vh h_source 0 {vddd}
Rh h_source h 1k
Vg g_source 0 0
Rg g_source g 1k

* columns held 20 mV below VREF, each DAC current in its own source
Vcol0 col0 0 1.48
Vcol1 col1 0 1.48
Vcol2 col2 0 1.48
Vcol3 col3 0 1.48
Vcol4 col4 0 1.48
Vcol5 col5 0 1.48
Vcol6 col6 0 1.48
Vcol7 col7 0 1.48

* every column at full scale
Xcode0 t6_0 t5_0 t4_0 t3_0 t2_0 t1_0 t0_0 b3_0 b2_0 b1_0 b0_0 code_step c0=127 c1=127 c2=127 c3=127
Xcode1 t6_1 t5_1 t4_1 t3_1 t2_1 t1_1 t0_1 b3_1 b2_1 b1_1 b0_1 code_step c0=127 c1=127 c2=127 c3=127
Xcode2 t6_2 t5_2 t4_2 t3_2 t2_2 t1_2 t0_2 b3_2 b2_2 b1_2 b0_2 code_step c0=127 c1=127 c2=127 c3=127
Xcode3 t6_3 t5_3 t4_3 t3_3 t2_3 t1_3 t0_3 b3_3 b2_3 b1_3 b0_3 code_step c0=127 c1=127 c2=127 c3=127
Xcode4 t6_4 t5_4 t4_4 t3_4 t2_4 t1_4 t0_4 b3_4 b2_4 b1_4 b0_4 code_step c0=127 c1=127 c2=127 c3=127
Xcode5 t6_5 t5_5 t4_5 t3_5 t2_5 t1_5 t0_5 b3_5 b2_5 b1_5 b0_5 code_step c0=127 c1=127 c2=127 c3=127
Xcode6 t6_6 t5_6 t4_6 t3_6 t2_6 t1_6 t0_6 b3_6 b2_6 b1_6 b0_6 code_step c0=127 c1=127 c2=127 c3=127
Xcode7 t6_7 t5_7 t4_7 t3_7 t2_7 t1_7 t0_7 b3_7 b2_7 b1_7 b0_7 code_step c0=127 c1=127 c2=127 c3=127

Xbank col0 col1 col2 col3 col4 col5 col6 col7 out0 out1 out2 out3 out4 out5 out6 out7 vref ibias rst
+ cmp_clk cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6 cmp7 t6_0 t5_0 t4_0 t3_0 t2_0 t1_0 t0_0 b3_0 b2_0 b1_0
+ b0_0 t6_1 t5_1 t4_1 t3_1 t2_1 t1_1 t0_1 b3_1 b2_1 b1_1 b0_1 t6_2 t5_2 t4_2 t3_2 t2_2 t1_2 t0_2
+ b3_2 b2_2 b1_2 b0_2 t6_3 t5_3 t4_3 t3_3 t2_3 t1_3 t0_3 b3_3 b2_3 b1_3 b0_3 t6_4 t5_4 t4_4 t3_4
+ t2_4 t1_4 t0_4 b3_4 b2_4 b1_4 b0_4 t6_5 t5_5 t4_5 t3_5 t2_5 t1_5 t0_5 b3_5 b2_5 b1_5 b0_5 t6_6
+ t5_6 t4_6 t3_6 t2_6 t1_6 t0_6 b3_6 b2_6 b1_6 b0_6 t6_7 t5_7 t4_7 t3_7 t2_7 t1_7 t0_7 b3_7 b2_7
+ b1_7 b0_7 h g bias_settle vdda vddd vssa enkor_bank

.csparam vddd_level={vddd}
.option noopiter

.control
set noaskquit

* With the bypass open, the leakage into the filtered line flows through the
* filter's resistance. Closing the bypass removes that drop.
op
foreach k 0 1 2 3 4 5 6 7
  let sink = -i(Vcol$k)
  set sink = "$&sink"
  setplot const
  let open_$k = $sink
  setplot op1
end
let line_drop = (v(xbank.xbias.pdiode) - v(xbank.pgate)) * 1e6
set line_drop = "$&line_drop"

* Solve the second point afresh. From the first solution the solver
* settled on a state in which the level shifters' inputs and outputs
* disagreed, with every reset switch closed.
alterparam settle_level = $&const.vddd_level
reset
op
let leak_shift_na = 0
foreach k 0 1 2 3 4 5 6 7
  let shift = abs(-i(Vcol$k) - open_$k) * 1e9
  echo "leak_shift_na_$k = $&shift"
  let leak_shift_na = max(leak_shift_na, shift)
end
let full_scale_ua = -i(Vcol7) * 1e6
echo "full_scale_ua = $&full_scale_ua"
echo "line_drop_uv = $line_drop"
echo "leak_shift_na = $&leak_shift_na"
.endc
.end
