ENKOR power at full scale
.include ../ip/enkor_core.spice
.include pixel.spice

* full-scale pedestal, matched by code 127 with H on
.param iped=1.275u

* supplies and bias
Vvdda vdda 0 {vdd}
Vvddd vddd 0 {vddd}
Vvssa vssa 0 0
Ibias 0 ibias 10u
Rbias_shunt ibias 0 10Meg
Vref vref_source 0 1.5
Rref vref_source vref 1k

* code 127 and H from the logic supply
Vcode code_source 0 {vddd}
Rt6 code_source t6 1k
Rt5 code_source t5 1k
Rt4 code_source t4 1k
Rt3 code_source t3 1k
Rt2 code_source t2 1k
Rt1 code_source t1 1k
Rt0 code_source t0 1k
Rb3 code_source b3 1k
Rb2 code_source b2 1k
Rb1 code_source b1 1k
Rb0 code_source b0 1k
Rh code_source h 1k

* high gain
Vg g_source 0 0
Rg g_source g 1k

* Filter bypass closed for the operating point and opened at 5 us, as after
* calibration. With the bypass open from the start, the operating point
* failed in every stepping method under the 1 POhm shunt, and the transient
* start that follows it left PGATE at VDDA with KLU, far from settled.
Vsettle settle_source 0 PWL(0 {vddd} 5u {vddd} 5.01u 0)
Rsettle settle_source bias_settle 1k

* line cycling: 10 us reset, one comparator strobe, 200 us lines
Vrst rst_source 0 PULSE(0 {vddd} 0 10n 10n 10u 200u)
Rrst rst_source rst 1k
Vclk clk_source 0 PULSE(0 {vddd} 190u 10n 10n 5u 200u)
Rclk clk_source cmp_clk 1k

Xpixel col sel expo pixel iped={iped} isig=0
Vsel sel 0 1
Vexpo expo 0 0
Xcore col out vref ibias rst cmp_clk cmp t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0 h g bias_settle vdda vddd vssa enkor_core
Cout out 0 10p
Ccmp cmp 0 20f

* Factor with KLU, which took the run from 1052 to 51 CPU-s with the same
* figure
.option klu

.tran 1u 600u
.save v(vdda) v(vddd) i(Vvdda) i(Vvddd) v(ibias)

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

* mean of every supply over the last two lines
let p_vdda = -v(vdda) * i(Vvdda)
let p_vddd = -v(vddd) * i(Vvddd)
let p_bias = v(ibias) * 10u
meas tran vdda_mean avg p_vdda from=200u to=600u
meas tran vddd_mean avg p_vddd from=200u to=600u
meas tran bias_mean avg p_bias from=200u to=600u
let power_mw = (vdda_mean + vddd_mean + bias_mean) * 1e3
echo "power_mw = $&power_mw"
.endc
.end
