ENKOR DAC table for the model
.include channel_bias.spice
.include ../ip/dac_switch.spice

* supplies and bias current
Vvdda vdda 0 {vdd}
Vvssa vssa 0 0
Ibias 0 ibias dc 10u
Rbias_shunt ibias 0 10Meg

* Column at VREF with its 20 pF, sink current read from Vcol. The last
* point lifts it by 1 V at code 127, where an early trial leaves it.
Bcol col_level 0 V = 1.5 + pwl(v(index), -1,0, 0,0, 15,0, 16,1)
Vcol col_source col_level 0
Rcol col_source col 100
Ccolumn col 0 20p

* Control lines at VDDA level through 1 kOhm, set by one swept index: code 0,
* each code line alone from T6 to B0, H alone, and codes 63, 64 and 127 whole
* to check the superposition, and code 127 again with the column 1 V higher.
* Index -1 is code 0 with the filter bypassed, a start-up point left out of
* the table.
Vindex index 0 0
Bt6 t6_source 0 V = {vdd} * pwl(v(index), -1,0, 0,0, 1,1, 2,0, 3,0, 4,0, 5,0, 6,0, 7,0, 8,0, 9,0, 10,0, 11,0, 12,0, 13,0, 14,0, 15,1, 16,1)
Bt5 t5_source 0 V = {vdd} * pwl(v(index), -1,0, 0,0, 1,0, 2,1, 3,0, 4,0, 5,0, 6,0, 7,0, 8,0, 9,0, 10,0, 11,0, 12,0, 13,0, 14,0, 15,1, 16,1)
Bt4 t4_source 0 V = {vdd} * pwl(v(index), -1,0, 0,0, 1,0, 2,0, 3,1, 4,0, 5,0, 6,0, 7,0, 8,0, 9,0, 10,0, 11,0, 12,0, 13,0, 14,0, 15,1, 16,1)
Bt3 t3_source 0 V = {vdd} * pwl(v(index), -1,0, 0,0, 1,0, 2,0, 3,0, 4,1, 5,0, 6,0, 7,0, 8,0, 9,0, 10,0, 11,0, 12,0, 13,0, 14,1, 15,1, 16,1)
Bt2 t2_source 0 V = {vdd} * pwl(v(index), -1,0, 0,0, 1,0, 2,0, 3,0, 4,0, 5,1, 6,0, 7,0, 8,0, 9,0, 10,0, 11,0, 12,0, 13,1, 14,1, 15,1, 16,1)
Bt1 t1_source 0 V = {vdd} * pwl(v(index), -1,0, 0,0, 1,0, 2,0, 3,0, 4,0, 5,0, 6,1, 7,0, 8,0, 9,0, 10,0, 11,0, 12,0, 13,1, 14,1, 15,1, 16,1)
Bt0 t0_source 0 V = {vdd} * pwl(v(index), -1,0, 0,0, 1,0, 2,0, 3,0, 4,0, 5,0, 6,0, 7,1, 8,0, 9,0, 10,0, 11,0, 12,0, 13,1, 14,1, 15,1, 16,1)
Bb3 b3_source 0 V = {vdd} * pwl(v(index), -1,0, 0,0, 1,0, 2,0, 3,0, 4,0, 5,0, 6,0, 7,0, 8,1, 9,0, 10,0, 11,0, 12,0, 13,1, 14,0, 15,1, 16,1)
Bb2 b2_source 0 V = {vdd} * pwl(v(index), -1,0, 0,0, 1,0, 2,0, 3,0, 4,0, 5,0, 6,0, 7,0, 8,0, 9,1, 10,0, 11,0, 12,0, 13,1, 14,0, 15,1, 16,1)
Bb1 b1_source 0 V = {vdd} * pwl(v(index), -1,0, 0,0, 1,0, 2,0, 3,0, 4,0, 5,0, 6,0, 7,0, 8,0, 9,0, 10,1, 11,0, 12,0, 13,1, 14,0, 15,1, 16,1)
Bb0 b0_source 0 V = {vdd} * pwl(v(index), -1,0, 0,0, 1,0, 2,0, 3,0, 4,0, 5,0, 6,0, 7,0, 8,0, 9,0, 10,0, 11,1, 12,0, 13,1, 14,0, 15,1, 16,1)
Bh h_source 0 V = {vdd} * pwl(v(index), -1,0, 0,0, 1,0, 2,0, 3,0, 4,0, 5,0, 6,0, 7,0, 8,0, 9,0, 10,0, 11,0, 12,1, 13,0, 14,0, 15,0, 16,0)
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

* Close the filter's bypass at index -1 only, so the sweep reaches the open
* line from a settled one, as calibration does after bias_settle. The open
* line then differs only by its leakage drop, and the table by under 1 pA.
Bsettle settle 0 V = {vdd} * pwl(v(index), -1,1, -0.5,0, 16,0)
Xbias ibias vbn vcas ibota ibbuf settle vdda vssa channel_bias
Xswitch vcas t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0 h
+ cg_t6 cg_t5 cg_t4 cg_t3 cg_t2 cg_t1 cg_t0 cg_b3 cg_b2 cg_b1 cg_b0 cg_h vdda vssa dac_switch
* Probe the array's own pin, for its capacitance apart from the column's
.probe I(Xdac,1)
Xdac col vbn cg_t6 cg_t5 cg_t4 cg_t3 cg_t2 cg_t1 cg_t0 cg_b3 cg_b2 cg_b1 cg_b0 cg_h vssa dac_array

* Reference as in the benches, 1.5 V through 1 kOhm
Vref vref_source 0 1.5
Rref vref_source vref 1k

* amplifier in reset and buffer on the bias pins
Xloads vref ibota ibbuf vdda vssa bias_pin_loads

* pad run of COL, as in the channel
Cwire_col col 0 150f

* VCAS hint, as in the dac_step bench: a copy of the cascode level diode at
* its 2.54 uA feed, buffered and tied to VCAS through Rhint
Irep 0 vcas_rep 2.54u
XMrep vcas_rep vcas_rep vssa vssa sg13_hv_nmos w=4u l=10u
Ehint vcas_hint 0 vcas_rep 0 1
Rhint vcas_hint vcas 1

* Go straight to gmin stepping for the first point, with the limits of the
* dac_step bench. Use KLU, because with the 1 POhm shunt every gmin step on
* the sparse solver was slow (131 CPU-s at tt against 18, the same table).
.option klu noopiter itl2=20 gminfactor=5

.control
set noaskquit
save i(Vcol)

* Solve each point twice from the last solution, with Rhint at 1 Ohm and then
* at 1e20 Ohm, and keep the second: with VCAS held the lines and the array
* settle at a line flip, and freeing it then moves VCAS by a few mV
dc Rhint 1 1e20 1e20 Vindex -1 16 1
let sink_both = -i(Vcol)
let sink = vector(17)
let point = 0
repeat 17
  let sink[point] = sink_both[2 * point + 3]
  let point = point + 1
end

* print the table in amps, lines from T6 to B0
let i_zero = sink[0]
echo "i_zero = $&i_zero"
let line = 0
while line < 11
  let i_line = sink[line + 1]
  echo "i_line$&line = $&i_line"
  let line = line + 1
end
let i_half = sink[12]
let i_code63 = sink[13]
let i_code64 = sink[14]
let i_code127 = sink[15]
echo "i_half = $&i_half"
echo "i_code63 = $&i_code63"
echo "i_code64 = $&i_code64"
echo "i_code127 = $&i_code127"

* output conductance, relative to the current at VREF, per volt
let g_dac_rel = (sink[16] - sink[15]) / sink[15]
echo "g_dac_rel = $&g_dac_rel"

* array's own capacitance at the column, at code 64
alter Vindex dc = 14
alter Rhint = 1e20
alter Vcol ac = 1
ac lin 1 1k 1k
let c_dac = imag(xdac:col#branch) / (2 * pi * 1k)
echo "c_dac = $&c_dac"
.endc
.end
