ENKOR bank DAC currents with the gate line's filter bypassed and open
.include ../ip/bias.spice
.include ../ip/bias_tap.spice
.include ../ip/reference.spice
.include ../ip/dac_switch.spice

* The bank's DAC path alone: the shared bias, the eight taps and each
* column's reference, switches and array. Nothing else draws on the filtered
* line, and the whole bank's operating point took minutes to converge.

* supplies and bias
Vvdda vdda 0 {vdd}
Vvssa vssa 0 0
Ibias 0 ibias 10u
Rbias_shunt ibias 0 10Meg

* filter bypass at VDDA level, open first
Vsettle settle 0 0

* every line on, code 127 with H, at VDDA level through 1 kOhm
Vlines lines_source 0 {vdd}
Rlines lines_source lines 1k

* shared bias and one tap a column
Xbias ibias pgate settle vdda vssa bias
Xtap0 ibias pgate feed0 ibota0 ibbuf0 vdda vssa bias_tap
Xtap1 ibias pgate feed1 ibota1 ibbuf1 vdda vssa bias_tap
Xtap2 ibias pgate feed2 ibota2 ibbuf2 vdda vssa bias_tap
Xtap3 ibias pgate feed3 ibota3 ibbuf3 vdda vssa bias_tap
Xtap4 ibias pgate feed4 ibota4 ibbuf4 vdda vssa bias_tap
Xtap5 ibias pgate feed5 ibota5 ibbuf5 vdda vssa bias_tap
Xtap6 ibias pgate feed6 ibota6 ibbuf6 vdda vssa bias_tap
Xtap7 ibias pgate feed7 ibota7 ibbuf7 vdda vssa bias_tap

* OTA and buffer bias pins, a PMOS diode below VDDA
Vota0 vdda ibota0 1.2
Vbuf0 vdda ibbuf0 1.2
Vota1 vdda ibota1 1.2
Vbuf1 vdda ibbuf1 1.2
Vota2 vdda ibota2 1.2
Vbuf2 vdda ibbuf2 1.2
Vota3 vdda ibota3 1.2
Vbuf3 vdda ibbuf3 1.2
Vota4 vdda ibota4 1.2
Vbuf4 vdda ibbuf4 1.2
Vota5 vdda ibota5 1.2
Vbuf5 vdda ibbuf5 1.2
Vota6 vdda ibota6 1.2
Vbuf6 vdda ibbuf6 1.2
Vota7 vdda ibota7 1.2
Vbuf7 vdda ibbuf7 1.2

* each column's DAC, its column held at 1.48 V
Xref0 feed0 vcas0 vdda vssa reference
Xswitch0 vcas0 lines lines lines lines lines lines lines lines lines lines lines lines
+ cg0_t6 cg0_t5 cg0_t4 cg0_t3 cg0_t2 cg0_t1 cg0_t0 cg0_b3 cg0_b2 cg0_b1 cg0_b0 cg0_h vdda vssa dac_switch
Xdac0 col0 feed0 cg0_t6 cg0_t5 cg0_t4 cg0_t3 cg0_t2 cg0_t1 cg0_t0 cg0_b3 cg0_b2 cg0_b1 cg0_b0 cg0_h vssa dac_array
Vcol0 col0 0 1.48
Xref1 feed1 vcas1 vdda vssa reference
Xswitch1 vcas1 lines lines lines lines lines lines lines lines lines lines lines lines
+ cg1_t6 cg1_t5 cg1_t4 cg1_t3 cg1_t2 cg1_t1 cg1_t0 cg1_b3 cg1_b2 cg1_b1 cg1_b0 cg1_h vdda vssa dac_switch
Xdac1 col1 feed1 cg1_t6 cg1_t5 cg1_t4 cg1_t3 cg1_t2 cg1_t1 cg1_t0 cg1_b3 cg1_b2 cg1_b1 cg1_b0 cg1_h vssa dac_array
Vcol1 col1 0 1.48
Xref2 feed2 vcas2 vdda vssa reference
Xswitch2 vcas2 lines lines lines lines lines lines lines lines lines lines lines lines
+ cg2_t6 cg2_t5 cg2_t4 cg2_t3 cg2_t2 cg2_t1 cg2_t0 cg2_b3 cg2_b2 cg2_b1 cg2_b0 cg2_h vdda vssa dac_switch
Xdac2 col2 feed2 cg2_t6 cg2_t5 cg2_t4 cg2_t3 cg2_t2 cg2_t1 cg2_t0 cg2_b3 cg2_b2 cg2_b1 cg2_b0 cg2_h vssa dac_array
Vcol2 col2 0 1.48
Xref3 feed3 vcas3 vdda vssa reference
Xswitch3 vcas3 lines lines lines lines lines lines lines lines lines lines lines lines
+ cg3_t6 cg3_t5 cg3_t4 cg3_t3 cg3_t2 cg3_t1 cg3_t0 cg3_b3 cg3_b2 cg3_b1 cg3_b0 cg3_h vdda vssa dac_switch
Xdac3 col3 feed3 cg3_t6 cg3_t5 cg3_t4 cg3_t3 cg3_t2 cg3_t1 cg3_t0 cg3_b3 cg3_b2 cg3_b1 cg3_b0 cg3_h vssa dac_array
Vcol3 col3 0 1.48
Xref4 feed4 vcas4 vdda vssa reference
Xswitch4 vcas4 lines lines lines lines lines lines lines lines lines lines lines lines
+ cg4_t6 cg4_t5 cg4_t4 cg4_t3 cg4_t2 cg4_t1 cg4_t0 cg4_b3 cg4_b2 cg4_b1 cg4_b0 cg4_h vdda vssa dac_switch
Xdac4 col4 feed4 cg4_t6 cg4_t5 cg4_t4 cg4_t3 cg4_t2 cg4_t1 cg4_t0 cg4_b3 cg4_b2 cg4_b1 cg4_b0 cg4_h vssa dac_array
Vcol4 col4 0 1.48
Xref5 feed5 vcas5 vdda vssa reference
Xswitch5 vcas5 lines lines lines lines lines lines lines lines lines lines lines lines
+ cg5_t6 cg5_t5 cg5_t4 cg5_t3 cg5_t2 cg5_t1 cg5_t0 cg5_b3 cg5_b2 cg5_b1 cg5_b0 cg5_h vdda vssa dac_switch
Xdac5 col5 feed5 cg5_t6 cg5_t5 cg5_t4 cg5_t3 cg5_t2 cg5_t1 cg5_t0 cg5_b3 cg5_b2 cg5_b1 cg5_b0 cg5_h vssa dac_array
Vcol5 col5 0 1.48
Xref6 feed6 vcas6 vdda vssa reference
Xswitch6 vcas6 lines lines lines lines lines lines lines lines lines lines lines lines
+ cg6_t6 cg6_t5 cg6_t4 cg6_t3 cg6_t2 cg6_t1 cg6_t0 cg6_b3 cg6_b2 cg6_b1 cg6_b0 cg6_h vdda vssa dac_switch
Xdac6 col6 feed6 cg6_t6 cg6_t5 cg6_t4 cg6_t3 cg6_t2 cg6_t1 cg6_t0 cg6_b3 cg6_b2 cg6_b1 cg6_b0 cg6_h vssa dac_array
Vcol6 col6 0 1.48
Xref7 feed7 vcas7 vdda vssa reference
Xswitch7 vcas7 lines lines lines lines lines lines lines lines lines lines lines lines
+ cg7_t6 cg7_t5 cg7_t4 cg7_t3 cg7_t2 cg7_t1 cg7_t0 cg7_b3 cg7_b2 cg7_b1 cg7_b0 cg7_h vdda vssa dac_switch
Xdac7 col7 feed7 cg7_t6 cg7_t5 cg7_t4 cg7_t3 cg7_t2 cg7_t1 cg7_t0 cg7_b3 cg7_b2 cg7_b1 cg7_b0 cg7_h vssa dac_array
Vcol7 col7 0 1.48

.csparam vdda_level={vdd}

* Shunt every node by 1 POhm in place of the configuration's 10 TOhm. The
* shunts of the internal nodes on the filtered line flow through the filter,
* and at 10 TOhm they would hold the line about 2 mV below its diode, a
* leakage of the simulator and not of the kit's devices.
.option rshunt=1e15 noopiter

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
let line_drop = (v(xbias.pdiode) - v(pgate)) * 1e6
set line_drop = "$&line_drop"

alter Vsettle dc = $&const.vdda_level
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
