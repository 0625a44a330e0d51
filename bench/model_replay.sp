ENKOR model codes replayed on transistors
.include pixel.spice

* measure/model.py puts the channel and the logic's lines ahead of this deck:
* enkor_core opened one level, so that the DAC's column pin can carry a
* current probe, and the model's trial codes on the logic's own edges, with
* the read times t_read1 to t_read8 and t_stop.

.param iped=0.635u

* supplies, logic first, as in the calibration bench
Vvddd vddd 0 PWL(0 0 10u {vddd})
Vvdda vdda_source 0 PWL(0 0 10u 0 30u {vdd})
Rvdda vdda_source vdda 1
Vvssa vssa 0 0

* bias current and reference, as in the calibration bench
Ibias 0 ibias PWL(0 0 30u 0 35u 10u)
Rbias_shunt ibias 0 10Meg
Vref vref_source 0 PWL(0 0 10u 0 30u 1.5)
Rref vref_source vref 1k

* high gain, as in every search
Vg g_source 0 0
Rg g_source g 1k

* Filter bypass closed from the logic supply until the first trial would
* start, as enkor_cal's bias_settle
Vsettle settle_source 0 PWL(0 0 10u {vddd} 145u {vddd} 145.01u 0)
Rsettle settle_source bias_settle 1k

* dark row selected from power-up
Vsel sel 0 PWL(0 0 40u 0 41u 1)
Vexpo expo 0 0
Xpixel col sel expo pixel iped={iped} isig=1n

* output load
Cout out 0 10p

.probe I(Xdac,1)
.csparam iped_amps={iped}
* Hold the time step to 0.5 us. At 1 us Newton failed as IBIAS ramped at
* slow_cold, where the co-simulated bench's clock edges keep the step short.
.option klu
.tran 1u {t_stop} 0 0.5u
.save xdac:col#branch v(xpixel.line) v(col) v(cmp) v(vddd)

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

* At each strobe and on the first dark line, read the pixel's source, less
* its 1 GOhm leak and the DAC's pin current, and the column's slope over the
* last microsecond. Each is
* read 100 ns ahead of its time, before the strobe's kickback.
foreach point 1 2 3 4 5 6 7 8
  let at_time = t_read$point - 100n
  let before = at_time - 1u
  meas tran pin find xdac:col#branch at=$&at_time
  meas tran line_level find v(xpixel.line) at=$&at_time
  meas tran col_level find v(col) at=$&at_time
  meas tran col_before find v(col) at=$&before
  let pixel_less_pin_na = (iped_amps - line_level / 1G - pin) * 1e9
  let col_slope = (col_level - col_before) / 1u
  echo "pixel_less_pin_na_$point = $&pixel_less_pin_na"
  echo "col_slope_$point = $&col_slope"
end

* decisions, read 4 us after each strobe
foreach point 1 2 3 4 5 6 7
  let at_time = t_read$point + 4u
  meas tran decision find v(cmp) at=$&at_time
  meas tran supply find v(vddd) at=$&at_time
  let cmp_level = decision gt supply / 2
  echo "cmp_$point = $&cmp_level"
end
.endc
.end
