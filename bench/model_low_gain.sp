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

* code and H held on the lines, from code and half
.include held_code.spice
Vclk clk_source 0 0
Rclk clk_source cmp_clk 1k

* low gain from 5 us into the reset, RST released at t_release
Vg g_source 0 PWL(0 0 5u 0 5.01u {gain_low > 0 ? vddd : 0})
Rg g_source g 1k

* filter bypass open, as after calibration
Vsettle settle_source 0 0
Rsettle settle_source bias_settle 1k
Vrst rst_source 0 PWL(0 {vddd} {t_release} {vddd} {t_release+10n} 0)
Rrst rst_source rst 1k

* dark row with its signal throughout
Vsel sel 0 1
Vexpo expo 0 1
Xpixel col sel expo pixel iped={iped} isig={isig}
Xcore col out vref ibias rst cmp_clk cmp t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0 h g bias_settle vdda vddd vssa enkor_core
Cout out 0 10p
Ccmp cmp 0 20f

.csparam read_a_time={t_release+t_read_a}
.csparam read_b_time={t_release+t_read_b}

* Skip the direct Newton attempt on the operating point, which stalls on the
* weakly biased stack nodes of the array.
.option noopiter

.tran 0.5u {t_release+t_read_b+1u} 0 1u
.save v(xcore.xcolumn.int)

.control
* Tighten the charge tolerance of the time step through start-up alone. With
* the drawn cells from their extractions the step stalled ('timestep too
* small') as VCAS rose, on the array's weakly biased stack nodes: at 31.7 us
* in a calibration at tt, at 57.8 us in the held line at 0 C. chgtol 1e-17
* ran every such case through, and over the first 100 us alone it costs no
* more time than the default (doc/design_notes.md).
option chgtol=1e-17
stop when time > 100u
run
option chgtol=1e-14
delete all
resume
meas tran int_a find v(xcore.xcolumn.int) at=$&read_a_time
meas tran int_b find v(xcore.xcolumn.int) at=$&read_b_time
echo "int_a = $&int_a"
echo "int_b = $&int_b"
.endc
.end
