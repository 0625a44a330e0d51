ENKOR calibration and first lines
.include ../ip/enkor_core.spice
.include pixel.spice
.include cal_logic.spice

.param iped=0.635u
.param isig=1n
.param cf_nominal=10p

* supplies, logic first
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

* Panel controller: 200 kHz clock, reset, start and line strobes through
* 1 kOhm. The clock's 50 ns edges leave the time step fewer points to climb
* back after each edge than 10 ns edges.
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

* Dark row selected from power-up. The exposure starts 95.5 us into the first
* line, which is released at 952.5 us, so one line carries the dark and the
* light ramp.
Vsel sel 0 PWL(0 0 40u 0 41u 1)
Vexpo expo 0 PWL(0 0 {t_light} 0 {t_light+1u} 1)
.param t_light=1048u

Xpixel col sel expo pixel iped={iped} isig={isig}
Xcore col out vref ibias rst cmp_clk cmp t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0 h g bias_settle vdda vddd vssa enkor_core
Xlogic clk rst_n cal_start line_start gain_low cmp rst cmp_clk t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0 h g
+ bias_settle code6 code5 code4 code3 code2 code1 code0 cal_done cal_range vddd cal_logic

* output load
Cout out 0 10p

* hand the step and the nominal capacitor to the control script
.csparam isig_amps={isig}
.csparam cf_farads={cf_nominal}
.csparam t_light_edge={t_light}

* Factor with KLU, which takes a run from 252 to 212 CPU-s with the same
* figures. The noise bench keeps the default solver, since KLU breaks .noise.
.option klu

* Hold the time step to 2 us. With the filtered gate line in the bias, two
* runs of CI's set stopped with 'timestep too small' at 14.5 us and 41.2 us,
* as VDDA and IBIAS ramp, under the default limit of 22.8 us.
.tran 1u 1138u 0 2u
.save v(xcore.xcolumn.int) v(out) v(col) v(rst) v(cal_done) v(cal_range) v(vddd)
+ v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

.control
* Keep the default trtol, which ngspice lowers to 1 for XSPICE devices. The
* figures came out the same with 20 percent less CPU time.
set xtrtol=7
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

* Find the line's release, at half the logic supply. The dark window starts
* 10 us after it and ends at the exposure edge at the latest, the light
* window takes 85 us from 4 us after the edge.
meas tran vddd_level find v(vddd) at=100u
let rst_threshold = vddd_level / 2
meas tran t_dark when v(rst)=$&rst_threshold fall=8
let dark_a = t_dark + 10u
let dark_c = min(dark_a + 85u, t_light_edge)
let lit_a = t_light_edge + 4u
let lit_c = lit_a + 85u

* sample the ramps
meas tran out_dark_a find v(out) at=$&dark_a
meas tran out_dark_c find v(out) at=$&dark_c
meas tran out_lit_a find v(out) at=$&lit_a
meas tran out_lit_c find v(out) at=$&lit_c
meas tran col_max max v(col)

* Refer the dark slope to the input through the exposure's 1 nA step, which
* carries this run's feedback capacitance and buffer gain. The signal alone
* is referred through the nominal 10 pF.
let dark_slope = (out_dark_c - out_dark_a) / (dark_c - dark_a)
let lit_slope = (out_lit_c - out_lit_a) / (lit_c - lit_a)
let residual_na = abs(dark_slope / (dark_slope - lit_slope)) * isig_amps * 1e9
let signal_na = (dark_slope - lit_slope) * cf_farads * 1e9

* read back the calibrated code
let code = 0
foreach bit 6 5 4 3 2 1 0
  meas tran code_bit_v find v(code$bit) at=$&dark_a
  if code_bit_v > 0.5
    let code = code + 2^$bit
  end
end
meas tran done_level find v(cal_done) at=$&dark_a
meas tran range_level find v(cal_range) at=$&dark_a
let cal_done = 0
if done_level > 0.5
  let cal_done = 1
end
let cal_range = 0
if range_level > 0.5
  let cal_range = 1
end
let col_max_v = col_max

echo "residual_na = $&residual_na"
echo "signal_na = $&signal_na"
echo "code = $&code"
echo "cal_done = $&cal_done"
echo "cal_range = $&cal_range"
echo "col_max_v = $&col_max_v"

* Write the waveforms for the datasheet on the 1 us grid of the run. This
* comes after every figure, since linearize makes a new current plot that
* holds none of the measures.
linearize v(xcore.xcolumn.int) v(out) v(col) v(rst)
+ v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
set wr_singlescale
set wr_vecnames
set numdgt=6
wrdata calibration_waves.txt v(xcore.xcolumn.int) v(out) v(col) v(rst)
+ v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
