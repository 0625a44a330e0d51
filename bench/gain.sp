ENKOR gain ratio and low-gain full scale
.include ../ip/enkor_core.spice
.include pixel.spice

.param iped=0.635u
.param cf_high=10p
.param cf_low=50p
.param isig_high=40n
.param isig_low=200n

* supplies and bias
Vvdda vdda 0 {vdd}
Vvddd vddd 0 {vddd}
Vvssa vssa 0 0
Ibias 0 ibias 10u
Rbias_shunt ibias 0 10Meg
Vref vref_source 0 1.5
Rref vref_source vref 1k

* code 64 with H through the shifters, near the pedestal
Vcode_on code_on 0 {vddd}
Vcode_off code_off 0 0
Rt6 code_off t6 1k
Rt5 code_off t5 1k
Rt4 code_off t4 1k
Rt3 code_on t3 1k
Rt2 code_on t2 1k
Rt1 code_on t1 1k
Rt0 code_on t0 1k
Rb3 code_off b3 1k
Rb2 code_off b2 1k
Rb1 code_off b1 1k
Rb0 code_off b0 1k
Rh code_on h 1k
Rclk code_off cmp_clk 1k

* Seven lines of 200 us, each 10 us of RST and 190 us (38 cycles) released:
* high gain dark and light, low gain dark and light, then low gain at +250 nA,
* -100 nA and +500 nA of net current.
Vrst rst_source 0 PWL(0 {vddd} 20u {vddd} 20.01u 0
+ 210u 0 210.01u {vddd} 220u {vddd} 220.01u 0
+ 410u 0 410.01u {vddd} 420u {vddd} 420.01u 0
+ 610u 0 610.01u {vddd} 620u {vddd} 620.01u 0
+ 810u 0 810.01u {vddd} 820u {vddd} 820.01u 0
+ 1010u 0 1010.01u {vddd} 1020u {vddd} 1020.01u 0
+ 1210u 0 1210.01u {vddd} 1220u {vddd} 1220.01u 0
+ 1410u 0 1410.01u {vddd})
Rrst rst_source rst 1k

* low gain from the third line, switched while RST is high
Vg g_source 0 PWL(0 0 413u 0 413.01u {vddd})
Rg g_source g 1k

* filter bypass open, as after calibration
Vsettle settle_source 0 0
Rsettle settle_source bias_settle 1k

* Pixel current above the pedestal, one ampere a volt on EXPO, changed 1 us
* into each reset so that every line carries its current whole.
Vprofile profile 0 PWL(0 0 211u 0 212u {isig_high} 411u {isig_high} 412u 0 611u 0 612u {isig_low}
+ 811u {isig_low} 812u 250n 1011u 250n 1012u -100n 1211u -100n 1212u 500n)
Vfull_scale full_scale 0 PWL(0 0 811u 0 812u 1)

* The full-scale lines take off the dark net current that the bench measures
* on the low-gain lines, so that their net current is the one named.
Vdark dark 0 0
Bexpo expo 0 V = v(profile) - v(full_scale) * v(dark)

Vsel sel 0 1
Xpixel col sel expo pixel iped={iped} isig=1
Xcore col out vref ibias rst cmp_clk cmp t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0 h g bias_settle vdda vddd vssa enkor_core
Cout out 0 10p
Ccmp cmp 0 20f

.csparam isig_high_amps={isig_high}
.csparam isig_low_amps={isig_low}
.csparam cf_high_farads={cf_high}
.csparam cf_low_farads={cf_low}

* Skip the direct Newton attempt on the operating point, which stalls on the
* weakly biased stack nodes of the array.
.option noopiter

.tran 0.5u 1440u 0 1u
.save v(out) v(col) v(xcore.xcolumn.int)

.control
set noaskquit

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

* Run the four gain lines and read their slopes over the same 170 us
stop when time > 805u
resume
meas tran out_1a find v(out) at=30u
meas tran out_1c find v(out) at=200u
meas tran out_2a find v(out) at=230u
meas tran out_2c find v(out) at=400u
meas tran out_3a find v(out) at=430u
meas tran out_3c find v(out) at=600u
meas tran out_4a find v(out) at=630u
meas tran out_4c find v(out) at=800u
let slope_dark_high = (out_1c - out_1a) / 170u
let slope_light_high = (out_2c - out_2a) / 170u
let slope_dark_low = (out_3c - out_3a) / 170u
let slope_light_low = (out_4c - out_4a) / 170u

* gain ratio from the light lines, signals through the nominal capacitors
let step_high = (slope_dark_high - slope_light_high) / isig_high_amps
let step_low = (slope_dark_low - slope_light_low) / isig_low_amps
let gain_ratio = step_high / step_low
let signal_high_na = (slope_dark_high - slope_light_high) * cf_high_farads * 1e9
let signal_low_na = (slope_dark_low - slope_light_low) * cf_low_farads * 1e9

* Refer each dark slope through its light step, signed so that a pedestal
* above the DAC current reads positive
let dark_high = slope_dark_high / (slope_light_high - slope_dark_high) * isig_high_amps
let dark_low = slope_dark_low / (slope_light_low - slope_dark_low) * isig_low_amps
let dark_high_na = dark_high * 1e9
let dark_low_na = dark_low * 1e9

* Take the dark current off the full-scale lines and finish the run
alter vdark dc = $&dark_low
delete all
resume

* column in overload, through the last line and its reset
meas tran column_peak max v(col) from=1220u to=1440u
meas tran int_low_full_scale min v(xcore.xcolumn.int) from=820u to=1010u
meas tran int_high_full_scale max v(xcore.xcolumn.int) from=1020u to=1210u

echo "gain_ratio = $&gain_ratio"
echo "signal_low_na = $&signal_low_na"
echo "signal_high_na = $&signal_high_na"
echo "dark_high_na = $&dark_high_na"
echo "dark_low_na = $&dark_low_na"
let column_peak_low_v = column_peak
let int_low_full_scale_v = int_low_full_scale
let int_high_full_scale_v = int_high_full_scale
echo "column_peak_low_v = $&column_peak_low_v"
echo "int_low_full_scale_v = $&int_low_full_scale_v"
echo "int_high_full_scale_v = $&int_high_full_scale_v"

* Fit a straight line to OUT over each full-scale line, from 1 us after the
* release to the next RST, and take the worst error over the ramp's span.
linearize v(out)
foreach line 5 6
  if $line = 5
    let fit_a = 821u
    let fit_b = 1010u
  else
    let fit_a = 1021u
    let fit_b = 1210u
  end
  let inside = (time ge fit_a) * (time le fit_b)
  let count = mean(inside) * length(time)
  let x = (time - fit_a) / (fit_b - fit_a) * inside
  let y = v(out) * inside
  let sum_x = mean(x) * length(time)
  let sum_y = mean(y) * length(time)
  let sum_xx = mean(x * x) * length(time)
  let sum_xy = mean(x * y) * length(time)
  let fit_slope = (count * sum_xy - sum_x * sum_y) / (count * sum_xx - sum_x * sum_x)
  let fit_offset = (sum_y - fit_slope * sum_x) / count
  let error = abs(y - (fit_offset + fit_slope * x) * inside)
  let top = vecmax(y - (1 - inside) * 100)
  let bottom = vecmin(y + (1 - inside) * 100)
  let span = top - bottom
  let error_pct = vecmax(error) / span * 100
  if $line = 5
    let low_full_scale_pct = error_pct
    let low_full_scale_span_v = span
  else
    let low_full_scale_negative_pct = error_pct
    let low_full_scale_negative_span_v = span
  end
end
echo "low_full_scale_pct = $&low_full_scale_pct"
echo "low_full_scale_span_v = $&low_full_scale_span_v"
echo "low_full_scale_negative_pct = $&low_full_scale_negative_pct"
echo "low_full_scale_negative_span_v = $&low_full_scale_negative_span_v"

* write OUT for the datasheet
set wr_singlescale
set wr_vecnames
set numdgt=6
wrdata gain_waves.txt v(out)
.endc
.end
