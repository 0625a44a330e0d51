ENKOR bank DAC currents with the gate line's filter bypassed and open
.include ../ip/bias.spice
.include ../ip/bias_tap.spice
.include ../ip/reference.spice
.include ../ip/dac_switch.spice
.include ../ip/integrator.spice
.include ../ip/buffer.spice
.include bank_dac_path.spice

* The bank's DAC path alone (bench/bank_dac_path.spice, typed out by
* tools/gen_bank.py): the shared bias, the eight taps and each column's
* reference, switches and array, with its amplifier in reset and buffer on
* the taps' sinks. Nothing else draws on the filtered line, and the whole
* bank's operating point took minutes to converge.

* supplies and bias
Vvdda vdda 0 {vdd}
Vvssa vssa 0 0
Ibias 0 ibias 10u
Rbias_shunt ibias 0 10Meg

* reference for the amplifiers and buffers, as in the channel's benches
Vref vref_source 0 1.5
Rref vref_source vref 1k

* filter bypass at VDDA level, open first
Vsettle settle 0 0

* every line on, code 127 with H, at VDDA level through 1 kOhm
Vlines lines_source 0 {vdd}
Rlines lines_source lines 1k

* the bank's DAC path, every column at full scale
Xpath ibias settle vref col0 col1 col2 col3 col4 col5 col6 col7 lines lines lines lines lines lines lines
+ lines lines lines lines lines lines lines lines lines lines lines lines lines lines lines lines
+ lines lines lines lines lines lines lines lines lines lines lines lines lines lines lines lines
+ lines lines lines lines lines lines lines lines lines lines lines lines lines lines lines lines
+ lines lines lines lines lines lines lines lines lines lines lines lines lines lines lines lines
+ lines lines lines lines lines lines lines lines lines lines lines lines lines lines lines lines
+ lines lines lines lines lines lines lines lines lines vdda vssa bank_dac_path

* each column held at 1.48 V
Vcol0 col0 0 1.48
Vcol1 col1 0 1.48
Vcol2 col2 0 1.48
Vcol3 col3 0 1.48
Vcol4 col4 0 1.48
Vcol5 col5 0 1.48
Vcol6 col6 0 1.48
Vcol7 col7 0 1.48

.csparam vdda_level={vdd}

* Skip the direct Newton attempt and use KLU, which took both operating
* points in 38 against 90 CPU-s at tt with the same shift to 0.3 %. The
* shunts of the filtered line's inner nodes flow through the filter, so this
* row needs the configuration's 1 POhm. At 10 TOhm they held the line about
* 2 mV below its diode, a leakage of the simulator and not of the kit.
.option noopiter klu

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
let line_drop = (v(xpath.xbias.pdiode) - v(xpath.pgate)) * 1e6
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
