ENKOR bank DAC currents when every column steps at once
.include ../ip/bias.spice
.include ../ip/bias_tap.spice
.include ../ip/reference.spice
.include ../ip/dac_switch.spice

* The bank's DAC path alone: the shared bias with its filter, the eight taps
* and each column's reference, switches and array, with the code lines at
* VDDA level as the column's shifters drive them. The rails are ideal here,
* and the crosstalk bench takes the drops along the bank.

* supplies, IBIAS stepped on at 2 us
Vvdda vdda 0 {vdd}
Vvssa vssa 0 0
Ibias 0 ibias dc 10u PULSE(0 10u 2u 100n 100n 1 2)
Rbias_shunt ibias 0 10Meg

* filter bypass closed through start-up and opened 100 us after IBIAS
Vsettle settle 0 PWL(0 {vdd} 102u {vdd} 102.05u 0)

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

* each column's DAC, its column held at 1.5 V with its 20 pF
Xref0 feed0 vcas0 vdda vssa reference
Xswitch0 vcas0 t6_n t5_n t4_n t3_n t2_n t1_n t0_n b3_n b2_n b1_n b0_n h
+ cg0_t6 cg0_t5 cg0_t4 cg0_t3 cg0_t2 cg0_t1 cg0_t0 cg0_b3 cg0_b2 cg0_b1 cg0_b0 cg0_h vdda vssa dac_switch
Xdac0 col0 feed0 cg0_t6 cg0_t5 cg0_t4 cg0_t3 cg0_t2 cg0_t1 cg0_t0 cg0_b3 cg0_b2 cg0_b1 cg0_b0 cg0_h vssa dac_array
Vcol0 col0_source 0 1.5
Rcol0 col0_source col0 100
Ccol0 col0 0 20p
Xref1 feed1 vcas1 vdda vssa reference
Xswitch1 vcas1 t6_n t5_n t4_n t3_n t2_n t1_n t0_n b3_n b2_n b1_n b0_n h
+ cg1_t6 cg1_t5 cg1_t4 cg1_t3 cg1_t2 cg1_t1 cg1_t0 cg1_b3 cg1_b2 cg1_b1 cg1_b0 cg1_h vdda vssa dac_switch
Xdac1 col1 feed1 cg1_t6 cg1_t5 cg1_t4 cg1_t3 cg1_t2 cg1_t1 cg1_t0 cg1_b3 cg1_b2 cg1_b1 cg1_b0 cg1_h vssa dac_array
Vcol1 col1_source 0 1.5
Rcol1 col1_source col1 100
Ccol1 col1 0 20p
Xref2 feed2 vcas2 vdda vssa reference
Xswitch2 vcas2 t6_n t5_n t4_n t3_n t2_n t1_n t0_n b3_n b2_n b1_n b0_n h
+ cg2_t6 cg2_t5 cg2_t4 cg2_t3 cg2_t2 cg2_t1 cg2_t0 cg2_b3 cg2_b2 cg2_b1 cg2_b0 cg2_h vdda vssa dac_switch
Xdac2 col2 feed2 cg2_t6 cg2_t5 cg2_t4 cg2_t3 cg2_t2 cg2_t1 cg2_t0 cg2_b3 cg2_b2 cg2_b1 cg2_b0 cg2_h vssa dac_array
Vcol2 col2_source 0 1.5
Rcol2 col2_source col2 100
Ccol2 col2 0 20p
Xref3 feed3 vcas3 vdda vssa reference
Xswitch3 vcas3 t6_n t5_n t4_n t3_n t2_n t1_n t0_n b3_n b2_n b1_n b0_n h
+ cg3_t6 cg3_t5 cg3_t4 cg3_t3 cg3_t2 cg3_t1 cg3_t0 cg3_b3 cg3_b2 cg3_b1 cg3_b0 cg3_h vdda vssa dac_switch
Xdac3 col3 feed3 cg3_t6 cg3_t5 cg3_t4 cg3_t3 cg3_t2 cg3_t1 cg3_t0 cg3_b3 cg3_b2 cg3_b1 cg3_b0 cg3_h vssa dac_array
Vcol3 col3_source 0 1.5
Rcol3 col3_source col3 100
Ccol3 col3 0 20p
Xref4 feed4 vcas4 vdda vssa reference
Xswitch4 vcas4 t6_n t5_n t4_n t3_n t2_n t1_n t0_n b3_n b2_n b1_n b0_n h
+ cg4_t6 cg4_t5 cg4_t4 cg4_t3 cg4_t2 cg4_t1 cg4_t0 cg4_b3 cg4_b2 cg4_b1 cg4_b0 cg4_h vdda vssa dac_switch
Xdac4 col4 feed4 cg4_t6 cg4_t5 cg4_t4 cg4_t3 cg4_t2 cg4_t1 cg4_t0 cg4_b3 cg4_b2 cg4_b1 cg4_b0 cg4_h vssa dac_array
Vcol4 col4_source 0 1.5
Rcol4 col4_source col4 100
Ccol4 col4 0 20p
Xref5 feed5 vcas5 vdda vssa reference
Xswitch5 vcas5 t6_n t5_n t4_n t3_n t2_n t1_n t0_n b3_n b2_n b1_n b0_n h
+ cg5_t6 cg5_t5 cg5_t4 cg5_t3 cg5_t2 cg5_t1 cg5_t0 cg5_b3 cg5_b2 cg5_b1 cg5_b0 cg5_h vdda vssa dac_switch
Xdac5 col5 feed5 cg5_t6 cg5_t5 cg5_t4 cg5_t3 cg5_t2 cg5_t1 cg5_t0 cg5_b3 cg5_b2 cg5_b1 cg5_b0 cg5_h vssa dac_array
Vcol5 col5_source 0 1.5
Rcol5 col5_source col5 100
Ccol5 col5 0 20p
Xref6 feed6 vcas6 vdda vssa reference
Xswitch6 vcas6 t6_n t5_n t4_n t3_n t2_n t1_n t0_n b3_n b2_n b1_n b0_n h
+ cg6_t6 cg6_t5 cg6_t4 cg6_t3 cg6_t2 cg6_t1 cg6_t0 cg6_b3 cg6_b2 cg6_b1 cg6_b0 cg6_h vdda vssa dac_switch
Xdac6 col6 feed6 cg6_t6 cg6_t5 cg6_t4 cg6_t3 cg6_t2 cg6_t1 cg6_t0 cg6_b3 cg6_b2 cg6_b1 cg6_b0 cg6_h vssa dac_array
Vcol6 col6_source 0 1.5
Rcol6 col6_source col6 100
Ccol6 col6 0 20p
Xref7 feed7 vcas7 vdda vssa reference
Xswitch7 vcas7 t6_v t5_v t4_v t3_v t2_v t1_v t0_v b3_v b2_v b1_v b0_v h
+ cg7_t6 cg7_t5 cg7_t4 cg7_t3 cg7_t2 cg7_t1 cg7_t0 cg7_b3 cg7_b2 cg7_b1 cg7_b0 cg7_h vdda vssa dac_switch
Xdac7 col7 feed7 cg7_t6 cg7_t5 cg7_t4 cg7_t3 cg7_t2 cg7_t1 cg7_t0 cg7_b3 cg7_b2 cg7_b1 cg7_b0 cg7_h vssa dac_array
Vcol7 col7_source 0 1.5
Rcol7 col7_source col7 100
Ccol7 col7 0 20p

* wire loads outside the array, as in the channel
Cwire_vbn0 feed0 0 50f
Cwire_vcas0 vcas0 0 50f
Cwire_col0 col0 0 150f
Cwire_vbn1 feed1 0 50f
Cwire_vcas1 vcas1 0 50f
Cwire_col1 col1 0 150f
Cwire_vbn2 feed2 0 50f
Cwire_vcas2 vcas2 0 50f
Cwire_col2 col2 0 150f
Cwire_vbn3 feed3 0 50f
Cwire_vcas3 vcas3 0 50f
Cwire_col3 col3 0 150f
Cwire_vbn4 feed4 0 50f
Cwire_vcas4 vcas4 0 50f
Cwire_col4 col4 0 150f
Cwire_vbn5 feed5 0 50f
Cwire_vcas5 vcas5 0 50f
Cwire_col5 col5 0 150f
Cwire_vbn6 feed6 0 50f
Cwire_vcas6 vcas6 0 50f
Cwire_col6 col6 0 150f
Cwire_vbn7 feed7 0 50f
Cwire_vcas7 vcas7 0 50f
Cwire_col7 col7 0 150f

* Tighten the truncation error and skip the direct Newton attempt, as the
* channel's DAC settling bench does. KLU halves the run (307 against 559
* CPU-s at tt) with the same figures.
.option klu trtol=1 noopiter

.control
set noaskquit
save i(Vcol0) i(Vcol1) i(Vcol2) i(Vcol3) i(Vcol4) i(Vcol5) i(Vcol6) i(Vcol7)
tran 0.1u 202u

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
