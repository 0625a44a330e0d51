ENKOR dark and light ramps at a held code
.include ../ip/enkor_core.spice
.include pixel.spice

.param iped=0.635u
.param isig=1n

* supplies, logic first, as in the calibration bench
Vvddd vddd 0 PWL(0 0 10u {vddd})
Vvdda vdda_source 0 PWL(0 0 10u 0 30u {vdd})
Rvdda vdda_source vdda 1
Vvssa vssa 0 0

* Bias current, ramped on over 5 us once the analog supply is up. With a 1 us
* ramp the extracted array stalled the time step at 30.7 us in some mismatch
* samples.
Ibias 0 ibias PWL(0 0 30u 0 35u 10u)
Rbias_shunt ibias 0 10Meg

* reference, decoupled on chip
Vref vref_source 0 PWL(0 0 10u 0 30u 1.5)
Rref vref_source vref 1k

* Hold the code on the lines. The parameters code and half come from
* measure/drift.py.
.include held_code.spice

* high gain
Vg g_source 0 0
Rg g_source g 1k

* Filter bypass closed from the logic supply until the first trial would
* start, as enkor_cal's bias_settle
Vsettle settle_source 0 PWL(0 0 10u {vddd} 145u {vddd} 145.01u 0)
Rsettle settle_source bias_settle 1k

* Reset until 150 us, then one line with the exposure from 246 us, as in the
* calibration bench
Vrst rst_source 0 PWL(0 0 10u {vddd} 150u {vddd} 150.01u 0)
Rrst rst_source rst 1k
Vclk clk_source 0 0
Rclk clk_source cmp_clk 1k

* dark row from power-up
Vsel sel 0 PWL(0 0 40u 0 41u 1)
Vexpo expo 0 PWL(0 0 246u 0 247u 1)

Xpixel col sel expo pixel iped={iped} isig={isig}
Xcore col out vref ibias rst cmp_clk cmp t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0 h g bias_settle vdda vddd vssa enkor_core

* output and comparator loads
Cout out 0 10p
Ccmp cmp 0 20f

.csparam isig_amps={isig}

* Tighten the truncation error of the time step. At 0 C the step stalled at
* 31.6 us, while IBIAS ramps, under the default trtol of 7.
.option trtol=1

* Factor with KLU, as the calibration bench does. Under the 1 POhm shunt the
* default solver took 607 CPU-s for the line at 27 C and KLU 33 CPU-s, with
* the net current within 0.0003 nA.
.option klu

.tran 1u 340u
.save v(out)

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

* sample both ramps over the same 85 us
meas tran out_dark_a find v(out) at=160u
meas tran out_dark_c find v(out) at=245u
meas tran out_lit_a find v(out) at=250u
meas tran out_lit_c find v(out) at=335u

* Refer the dark slope through the exposure's 1 nA step, signed so that a
* pedestal above the DAC current reads positive
let dark_slope = (out_dark_c - out_dark_a) / 85u
let lit_slope = (out_lit_c - out_lit_a) / 85u
let net_na = dark_slope / (lit_slope - dark_slope) * isig_amps * 1e9
echo "net_na = $&net_na"
.endc
.end
