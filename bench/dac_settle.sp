ENKOR DAC current after the first trials' code steps
.include channel_bias.spice
.include ../ip/dac_switch.spice

* Supplies, IBIAS and VREF ramp up together over the first 2 us of the
* transient, while the operating points below take their dc values. With
* VDDA on and IBIAS at zero the amplifier's and buffer's bias pins float, and
* under the 1 POhm shunt that start failed every stepping method.
Vvdda vdda 0 dc {vdd} pwl(0 0 2u {vdd})
Vvssa vssa 0 0
Ibias 0 ibias dc 10u pwl(0 0 2u 10u)
Rbias_shunt ibias 0 10Meg

* column at 1.5 V with its 20 pF, sink current read from Vcol
Vcol col_source 0 1.5
Rcol col_source col 100
Ccolumn col 0 20p

* Code sequence at VDDA level through 1 kOhm. Every segment is on from the
* start to time VBN, then 0 to 64 at 120 us, 0 to 32 at 160 us and 0 to 8 at
* 200 us, each held for 20 us, as in the first trials.
Vt6 t6_source 0 dc 0 pwl(0 0 2u {vdd} 40u {vdd} 40.01u 0)
Vt5 t5_source 0 dc 0 pwl(0 0 2u {vdd} 40u {vdd} 40.01u 0)
Vt4 t4_source 0 dc 0 pwl(0 0 2u {vdd} 40u {vdd} 40.01u 0)
Vt3 t3_source 0 dc 0 pwl(0 0 2u {vdd} 40u {vdd} 40.01u 0 120u 0 120.01u {vdd} 140u {vdd} 140.01u 0)
Vt2 t2_source 0 dc 0 pwl(0 0 2u {vdd} 40u {vdd} 40.01u 0 120u 0 120.01u {vdd} 140u {vdd} 140.01u 0)
Vt1 t1_source 0 dc 0 pwl(0 0 2u {vdd} 40u {vdd} 40.01u 0 120u 0 120.01u {vdd} 140u {vdd} 140.01u 0
+ 160u 0 160.01u {vdd} 180u {vdd} 180.01u 0)
Vt0 t0_source 0 dc 0 pwl(0 0 2u {vdd} 40u {vdd} 40.01u 0 120u 0 120.01u {vdd} 140u {vdd} 140.01u 0
+ 160u 0 160.01u {vdd} 180u {vdd} 180.01u 0)
Vb3 b3_source 0 dc 0 pwl(0 0 2u {vdd} 40u {vdd} 40.01u 0 200u 0 200.01u {vdd})
Vb2 b2_source 0 dc 0 pwl(0 0 2u {vdd} 40u {vdd} 40.01u 0)
Vb1 b1_source 0 dc 0 pwl(0 0 2u {vdd} 40u {vdd} 40.01u 0)
Vb0 b0_source 0 dc 0 pwl(0 0 2u {vdd} 40u {vdd} 40.01u 0)
Vh h_source 0 dc 0 pwl(0 0 2u {vdd} 40u {vdd} 40.01u 0)

Rt6 t6_source t6 1k
Rt5 t5_source t5 1k
Rt4 t4_source t4 1k
Rt3 t3_source t3 1k
Rt2 t2_source t2 1k
Rt1 t1_source t1 1k
Rt0 t0_source t0 1k
Rb3 b3_source b3 1k
Rb2 b2_source b2 1k
Rb1 b1_source b1 1k
Rb0 b0_source b0 1k
Rh h_source h 1k

* Filter bypass closed through start-up and opened 100 us after IBIAS, at
* the first trial, as enkor_cal's bias_settle after the start-up wait
Vsettle settle 0 dc {vdd} pwl(0 0 2u {vdd} 102u {vdd} 102.01u 0)
Xbias ibias vbn vcas ibota ibbuf settle vdda vssa channel_bias
Xswitch vcas t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0 h
+ cg_t6 cg_t5 cg_t4 cg_t3 cg_t2 cg_t1 cg_t0 cg_b3 cg_b2 cg_b1 cg_b0 cg_h vdda vssa dac_switch
Xdac col vbn cg_t6 cg_t5 cg_t4 cg_t3 cg_t2 cg_t1 cg_t0 cg_b3 cg_b2 cg_b1 cg_b0 cg_h vssa dac_array

* Reference as in the benches, 1.5 V through 1 kOhm
Vref vref_source 0 dc 1.5 pwl(0 0 2u 1.5)
Rref vref_source vref 1k

* amplifier in reset and buffer on the bias pins
Xloads vref ibota ibbuf vdda vssa bias_pin_loads

* pad run of COL, as in the channel
Cwire_col col 0 150f

* Tighten the truncation error of the time step. With the extracted array
* the step that turns every line off at once stalled at 1e-19 s on a stack
* node at tt under the default trtol of 7.
.option trtol=1

* Skip the direct Newton attempt on the operating point. It stalls for
* minutes on the weakly biased stack nodes of the array, while gmin stepping
* converges in about a second. Factor with KLU: with the amplifier and buffer
* on the bias pins the default solver took over 15 CPU-minutes at tt and
* slow_cold, KLU 45 CPU-s.
.option noopiter klu

.control
set noaskquit
save v(vdda) v(vbn) v(vcas) i(Vcol)

* read the supply for the control levels
op
let supply = v(vdda)
set supply = "$&supply"
setplot const

* Read the settled current of each code from its operating point, with the
* line sources at their dc values.
foreach code 64 32 8
  let upper = floor($code / 16)
  let lower = $code - 16 * upper
  foreach k 0 1 2 3 4 5 6
    let level = (upper gt $k) * $supply
    alter Vt$k dc = $&level
  end
  foreach k 0 1 2 3
    let weight = 2 ^ $k
    let level = (floor(lower / weight) - 2 * floor(lower / (2 * weight))) * $supply
    alter Vb$k dc = $&level
  end
  op
  let sink = -i(Vcol)
  set sink = "$&sink"
  setplot const
  let final_$code = $sink
end

* run the sequence
tran 0.1u 212u

* time VBN start-up
* The band is 0.01 % of VBN, about 0.1 LSB at full scale for gm/Id near 12.
meas tran vbn_final find v(vbn) at=39.9u
let outside = (abs(v(vbn) - vbn_final) gt 1e-4 * vbn_final) * (time lt 40u)
let vbn_settle_us = (vecmax(time * outside) - 2e-6) * 1e6
echo "vbn_settle_us = $&vbn_settle_us"

* DAC current 10 us after each step against its settled value
let sink_now = -i(Vcol)
meas tran sink_64 find sink_now at=130u
meas tran sink_32 find sink_now at=170u
meas tran sink_8 find sink_now at=210u
let settle_64_na = abs(sink_64 - final_64) * 1e9
let settle_32_na = abs(sink_32 - final_32) * 1e9
let settle_8_na = abs(sink_8 - final_8) * 1e9
let code_settle_na = max(settle_64_na, max(settle_32_na, settle_8_na))
echo "settle_64_na = $&settle_64_na"
echo "settle_32_na = $&settle_32_na"
echo "settle_8_na = $&settle_8_na"
echo "code_settle_na = $&code_settle_na"

* VCAS dip at the largest step
meas tran vcas_before find v(vcas) at=119.9u
meas tran vcas_low min v(vcas) from=120u to=130u
let vcas_dip_mv = (vcas_before - vcas_low) * 1000
echo "vcas_dip_mv = $&vcas_dip_mv"
.endc
.end
