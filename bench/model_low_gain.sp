ENKOR low-gain line at a held code for the model
.include ../ip/enkor_core.spice
.include pixel.spice

* measure/model.py sets the code, the pedestal, the signal and the read
* times, and runs the same line on the model.

* supplies and bias
Vvdda vdda 0 {vdd}
Vvddd vddd 0 {vddd}
Vvssa vssa 0 0
Ibias 0 ibias 10u
Rbias_shunt ibias 0 10Meg
Vref vref_source 0 1.5
Rref vref_source vref 1k

* code and H at VDDD through 1 kOhm, thermometer over binary
Vt6 t6_source 0 {floor(code/16) > 6 ? vddd : 0}
Vt5 t5_source 0 {floor(code/16) > 5 ? vddd : 0}
Vt4 t4_source 0 {floor(code/16) > 4 ? vddd : 0}
Vt3 t3_source 0 {floor(code/16) > 3 ? vddd : 0}
Vt2 t2_source 0 {floor(code/16) > 2 ? vddd : 0}
Vt1 t1_source 0 {floor(code/16) > 1 ? vddd : 0}
Vt0 t0_source 0 {floor(code/16) > 0 ? vddd : 0}
Vb3 b3_source 0 {floor(code/8) - 2*floor(code/16) > 0 ? vddd : 0}
Vb2 b2_source 0 {floor(code/4) - 2*floor(code/8) > 0 ? vddd : 0}
Vb1 b1_source 0 {floor(code/2) - 2*floor(code/4) > 0 ? vddd : 0}
Vb0 b0_source 0 {code - 2*floor(code/2) > 0 ? vddd : 0}
Vh h_source 0 {half > 0 ? vddd : 0}
Rt6 t6_source t6 1k
Rt5 t5_source t5 1k
Rt4 t4_source t4 1k
Rt3 t3_source t3 1k
Rt2 t2_source t2 1k
Rt1 t1_source t1 1k
Rt0 t0_source t0 1k
Rb3 b3_source b3 1k
Rb2 b2_source b2 1k
Rb1 b1_source b1 1k
Rb0 b0_source b0 1k
Rh h_source h 1k
Vclk clk_source 0 0
Rclk clk_source cmp_clk 1k

* low gain from 5 us into the reset, RST released at t_release
Vg g_source 0 PWL(0 0 5u 0 5.01u {gain_low > 0 ? vddd : 0})
Rg g_source g 1k
Vrst rst_source 0 PWL(0 {vddd} {t_release} {vddd} {t_release+10n} 0)
Rrst rst_source rst 1k

* dark row with its signal throughout
Vsel sel 0 1
Vexpo expo 0 1
Xpixel col sel expo pixel iped={iped} isig={isig}
Xcore col out vref ibias rst cmp_clk cmp t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0 h g vdda vddd vssa enkor_core
Cout out 0 10p
Ccmp cmp 0 20f

.csparam read_a_time={t_release+t_read_a}
.csparam read_b_time={t_release+t_read_b}

* Skip the direct Newton attempt on the operating point, which stalls on the
* weakly biased stack nodes of the array.
.option noopiter

.tran 0.5u {t_release+t_read_b+1u} 0 1u
.save v(xcore.int)

.control
run
meas tran int_a find v(xcore.int) at=$&read_a_time
meas tran int_b find v(xcore.int) at=$&read_b_time
echo "int_a = $&int_a"
echo "int_b = $&int_b"
.endc
.end
