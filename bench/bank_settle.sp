ENKOR bank DAC currents when every column steps at once
.include ../ip/bias.spice
.include ../ip/bias_tap.spice
.include ../ip/reference.spice
.include ../ip/dac_switch.spice
.include ../ip/integrator.spice
.include ../ip/buffer.spice
.include bank_dac_path.spice

* The bank's DAC path alone (bench/bank_dac_path.spice, typed out by
* tools/gen_bank.py): the shared bias with its filter, the eight taps and
* each column's reference, switches and array, with the code lines at VDDA
* level as the column's shifters drive them, and each column's amplifier in
* reset and buffer on the taps' sinks. The rails are ideal here, and the
* crosstalk bench takes the drops along the bank.

* Ramp VDDA, VREF and IBIAS up together over 2 us from zero. With the
* supplies on and IBIAS at zero the amplifiers' and buffers' bias pins float,
* and under the 1 POhm shunt that operating point failed every stepping
* method; its transient fallback left the rows 0.02 nA high.
Vvdda vdda 0 PWL(0 0 2u {vdd})
Vvssa vssa 0 0
Ibias 0 ibias PWL(0 0 2u 10u)
Rbias_shunt ibias 0 10Meg

* reference for the amplifiers and buffers, as in the channel's benches
Vref vref_source 0 PWL(0 0 2u 1.5)
Rref vref_source vref 1k

* filter bypass closed through start-up and opened 100 us after IBIAS
Vsettle settle 0 PWL(0 0 2u {vdd} 102u {vdd} 102.05u 0)

* Codes through 1 kOhm: every column steps from 0 to 64 at 110 us, at the
* first trial. At 160 us columns 0 to 6 return to 0, and at 190 us they step
* to 127 while column 7 holds 64. H stays off.
Vh h_source 0 0
Rh h_source h 1k
Vt6_n t6_n_source 0 PWL(0 0 110u 0 110.05u 0 160u 0 160.05u 0 190u 0 190.05u {vdd})
Rt6_n t6_n_source t6_n 1k
Vt6_v t6_v_source 0 PWL(0 0 110u 0 110.05u 0)
Rt6_v t6_v_source t6_v 1k
Vt5_n t5_n_source 0 PWL(0 0 110u 0 110.05u 0 160u 0 160.05u 0 190u 0 190.05u {vdd})
Rt5_n t5_n_source t5_n 1k
Vt5_v t5_v_source 0 PWL(0 0 110u 0 110.05u 0)
Rt5_v t5_v_source t5_v 1k
Vt4_n t4_n_source 0 PWL(0 0 110u 0 110.05u 0 160u 0 160.05u 0 190u 0 190.05u {vdd})
Rt4_n t4_n_source t4_n 1k
Vt4_v t4_v_source 0 PWL(0 0 110u 0 110.05u 0)
Rt4_v t4_v_source t4_v 1k
Vt3_n t3_n_source 0 PWL(0 0 110u 0 110.05u {vdd} 160u {vdd} 160.05u 0 190u 0 190.05u {vdd})
Rt3_n t3_n_source t3_n 1k
Vt3_v t3_v_source 0 PWL(0 0 110u 0 110.05u {vdd})
Rt3_v t3_v_source t3_v 1k
Vt2_n t2_n_source 0 PWL(0 0 110u 0 110.05u {vdd} 160u {vdd} 160.05u 0 190u 0 190.05u {vdd})
Rt2_n t2_n_source t2_n 1k
Vt2_v t2_v_source 0 PWL(0 0 110u 0 110.05u {vdd})
Rt2_v t2_v_source t2_v 1k
Vt1_n t1_n_source 0 PWL(0 0 110u 0 110.05u {vdd} 160u {vdd} 160.05u 0 190u 0 190.05u {vdd})
Rt1_n t1_n_source t1_n 1k
Vt1_v t1_v_source 0 PWL(0 0 110u 0 110.05u {vdd})
Rt1_v t1_v_source t1_v 1k
Vt0_n t0_n_source 0 PWL(0 0 110u 0 110.05u {vdd} 160u {vdd} 160.05u 0 190u 0 190.05u {vdd})
Rt0_n t0_n_source t0_n 1k
Vt0_v t0_v_source 0 PWL(0 0 110u 0 110.05u {vdd})
Rt0_v t0_v_source t0_v 1k
Vb3_n b3_n_source 0 PWL(0 0 110u 0 110.05u 0 160u 0 160.05u 0 190u 0 190.05u {vdd})
Rb3_n b3_n_source b3_n 1k
Vb3_v b3_v_source 0 PWL(0 0 110u 0 110.05u 0)
Rb3_v b3_v_source b3_v 1k
Vb2_n b2_n_source 0 PWL(0 0 110u 0 110.05u 0 160u 0 160.05u 0 190u 0 190.05u {vdd})
Rb2_n b2_n_source b2_n 1k
Vb2_v b2_v_source 0 PWL(0 0 110u 0 110.05u 0)
Rb2_v b2_v_source b2_v 1k
Vb1_n b1_n_source 0 PWL(0 0 110u 0 110.05u 0 160u 0 160.05u 0 190u 0 190.05u {vdd})
Rb1_n b1_n_source b1_n 1k
Vb1_v b1_v_source 0 PWL(0 0 110u 0 110.05u 0)
Rb1_v b1_v_source b1_v 1k
Vb0_n b0_n_source 0 PWL(0 0 110u 0 110.05u 0 160u 0 160.05u 0 190u 0 190.05u {vdd})
Rb0_n b0_n_source b0_n 1k
Vb0_v b0_v_source 0 PWL(0 0 110u 0 110.05u 0)
Rb0_v b0_v_source b0_v 1k

* the bank's DAC path: columns 0 to 6 on the neighbours' lines, column 7 on its own
Xpath ibias settle vref col0 col1 col2 col3 col4 col5 col6 col7 t6_n t5_n t4_n t3_n t2_n t1_n t0_n b3_n
+ b2_n b1_n b0_n h t6_n t5_n t4_n t3_n t2_n t1_n t0_n b3_n b2_n b1_n b0_n h t6_n t5_n t4_n t3_n t2_n
+ t1_n t0_n b3_n b2_n b1_n b0_n h t6_n t5_n t4_n t3_n t2_n t1_n t0_n b3_n b2_n b1_n b0_n h t6_n t5_n
+ t4_n t3_n t2_n t1_n t0_n b3_n b2_n b1_n b0_n h t6_n t5_n t4_n t3_n t2_n t1_n t0_n b3_n b2_n b1_n
+ b0_n h t6_n t5_n t4_n t3_n t2_n t1_n t0_n b3_n b2_n b1_n b0_n h t6_v t5_v t4_v t3_v t2_v t1_v t0_v
+ b3_v b2_v b1_v b0_v h vdda vssa bank_dac_path

* each column held at 1.5 V with its 20 pF
Vcol0 col0_source 0 1.5
Rcol0 col0_source col0 100
Ccol0 col0 0 20p
Vcol1 col1_source 0 1.5
Rcol1 col1_source col1 100
Ccol1 col1 0 20p
Vcol2 col2_source 0 1.5
Rcol2 col2_source col2 100
Ccol2 col2 0 20p
Vcol3 col3_source 0 1.5
Rcol3 col3_source col3 100
Ccol3 col3 0 20p
Vcol4 col4_source 0 1.5
Rcol4 col4_source col4 100
Ccol4 col4 0 20p
Vcol5 col5_source 0 1.5
Rcol5 col5_source col5 100
Ccol5 col5 0 20p
Vcol6 col6_source 0 1.5
Rcol6 col6_source col6 100
Ccol6 col6 0 20p
Vcol7 col7_source 0 1.5
Rcol7 col7_source col7 100
Ccol7 col7 0 20p

* Tighten the truncation error and skip the direct Newton attempt, as the
* channel's DAC settling bench does. KLU halves the run (307 against 559
* CPU-s at tt) with the same figures, and a largest step of 0.5 us takes
* it to 176 CPU-s, the rows within 0.003 nA of the 0.1 us step's.
.option klu trtol=1 noopiter

.control
set noaskquit
save i(Vcol0) i(Vcol1) i(Vcol2) i(Vcol3) i(Vcol4) i(Vcol5) i(Vcol6) i(Vcol7)
tran 0.1u 202u 0 0.5u

* Each column's DAC current 10 us after the common step against its value
* 49 us after it, and the drift over the last 10 us of that hold
let bank_settle_na = 0
let hold_drift_na = 0
foreach k 0 1 2 3 4 5 6 7
  meas tran early find i(Vcol$k) at=120u
  meas tran late find i(Vcol$k) at=159u
  meas tran before_late find i(Vcol$k) at=149u
  let settle = abs(early - late) * 1e9
  let drift = abs(late - before_late) * 1e9
  echo "settle_na_$k = $&settle"
  let bank_settle_na = max(bank_settle_na, settle)
  let hold_drift_na = max(hold_drift_na, drift)
end
echo "bank_settle_na = $&bank_settle_na"
echo "hold_drift_na = $&hold_drift_na"

* Column 7 holding 64 while the other seven step from 0 to 127
meas tran victim_before find i(Vcol7) at=189.9u
meas tran victim_after find i(Vcol7) at=200u
let hold_move_na = abs(victim_after - victim_before) * 1e9
echo "hold_move_na = $&hold_move_na"
.endc
.end
