ENKOR DAC steps at the segment boundaries
.include ../ip/bias.spice
.include ../ip/bias_tap.spice
.include ../ip/reference.spice
.include ../ip/integrator.spice
.include ../ip/buffer.spice
.include channel_bias.spice
.include ../ip/dac_switch.spice

* supplies and bias current
Vvdda vdda 0 {vdd}
Vvssa vssa 0 0
Ibias 0 ibias dc 10u
Rbias_shunt ibias 0 10Meg

* column at 1.5 V with its 20 pF, sink current read from Vcol
Vcol col_source 0 1.5
Rcol col_source col 100
Ccolumn col 0 20p

* Control lines at VDDA level through 1 kOhm, set by one swept index. At each
* whole index the lines hold one code, in the order 0, 15, 16, 31, 32, 47, 48,
* 63, 64, 79, 80, 95, 96, 111, 112, 127, and then H alone at 16.
Vindex index 0 0
Bt6 t6_source 0 V = {vdd} * pwl(v(index), 0,0, 13,0, 14,1, 15,1, 16,0)
Bt5 t5_source 0 V = {vdd} * pwl(v(index), 0,0, 11,0, 12,1, 15,1, 16,0)
Bt4 t4_source 0 V = {vdd} * pwl(v(index), 0,0, 9,0, 10,1, 15,1, 16,0)
Bt3 t3_source 0 V = {vdd} * pwl(v(index), 0,0, 7,0, 8,1, 15,1, 16,0)
Bt2 t2_source 0 V = {vdd} * pwl(v(index), 0,0, 5,0, 6,1, 15,1, 16,0)
Bt1 t1_source 0 V = {vdd} * pwl(v(index), 0,0, 3,0, 4,1, 15,1, 16,0)
Bt0 t0_source 0 V = {vdd} * pwl(v(index), 0,0, 1,0, 2,1, 15,1, 16,0)
Bb3 b3_source 0 V = {vdd} * pwl(v(index), 0,0, 1,1, 2,0, 3,1, 4,0, 5,1, 6,0, 7,1, 8,0, 9,1, 10,0, 11,1, 12,0, 13,1, 14,0, 15,1, 16,0)
Bb2 b2_source 0 V = {vdd} * pwl(v(index), 0,0, 1,1, 2,0, 3,1, 4,0, 5,1, 6,0, 7,1, 8,0, 9,1, 10,0, 11,1, 12,0, 13,1, 14,0, 15,1, 16,0)
Bb1 b1_source 0 V = {vdd} * pwl(v(index), 0,0, 1,1, 2,0, 3,1, 4,0, 5,1, 6,0, 7,1, 8,0, 9,1, 10,0, 11,1, 12,0, 13,1, 14,0, 15,1, 16,0)
Bb0 b0_source 0 V = {vdd} * pwl(v(index), 0,0, 1,1, 2,0, 3,1, 4,0, 5,1, 6,0, 7,1, 8,0, 9,1, 10,0, 11,1, 12,0, 13,1, 14,0, 15,1, 16,0)
Bh h_source 0 V = {vdd} * pwl(v(index), 0,0, 15,0, 16,1)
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

Xbias ibias vbn vcas ibota ibbuf vssa vdda vssa channel_bias
Xswitch vcas t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0 h
+ cg_t6 cg_t5 cg_t4 cg_t3 cg_t2 cg_t1 cg_t0 cg_b3 cg_b2 cg_b1 cg_b0 cg_h vdda vssa dac_switch
Xdac col vbn cg_t6 cg_t5 cg_t4 cg_t3 cg_t2 cg_t1 cg_t0 cg_b3 cg_b2 cg_b1 cg_b0 cg_h vssa dac_array

* Reference as in the benches, 1.5 V through 1 kOhm
Vref vref_source 0 1.5
Rref vref_source vref 1k

* amplifier in reset and buffer on the bias pins
Xloads vref ibota ibbuf vdda vssa bias_pin_loads

* pad run of COL, as in the channel
Cwire_col col 0 150f

* VCAS hint: a copy of the cascode level diode at its 2.54 uA feed, buffered
* and tied to VCAS through Rhint. Keep these lines last, because the copy
* draws its own mismatch and would shift every later device's sample.
Irep 0 vcas_rep 2.54u
XMrep vcas_rep vcas_rep vssa vssa sg13_hv_nmos w=4u l=10u
Ehint vcas_hint 0 vcas_rep 0 1
Rhint vcas_hint vcas 1

* Go straight to gmin stepping for the first code, since direct Newton fails
* on the long PMOS stacks of the bias block. A gmin step gives up after 20
* iterations and gmin falls by 5 at a time, which takes 236 iterations here
* against 260 to 470 with the defaults of 50 and 10. The later codes converge
* well within the 20 iterations.
.option noopiter itl2=20 gminfactor=5

* Factor with KLU. Under the 1 POhm shunt the default solver took 146 CPU-s a
* sample at tt, KLU 3.9 CPU-s with the same figures to six digits.
.option klu

.control
set noaskquit
save i(Vcol)

* Solve each code twice from the last solution, first with Rhint at 1 Ohm
* and then at 1e20 Ohm, and keep the second. With VCAS free, Newton does not
* converge on a line flip even in 300 iterations: the flipping lines pull
* VCAS through the pass devices, and only its diode and the PMOS feed hold
* it. Held by Rhint, the lines and the array settle, and freeing VCAS then
* moves it by a few mV only. At 1e20 Ohm Rhint carries under 1e-21 A.
dc Rhint 1 1e20 1e20 Vindex 0 16 1
let sink_both = -i(Vcol)
let sink = vector(17)
let point = 0
repeat 17
  let sink[point] = sink_both[2 * point + 1]
  let point = point + 1
end
let sinks = vector(128)
let sinks[0] = sink[0]
let sinks[15] = sink[1]
let sinks[16] = sink[2]
let sinks[31] = sink[3]
let sinks[32] = sink[4]
let sinks[47] = sink[5]
let sinks[48] = sink[6]
let sinks[63] = sink[7]
let sinks[64] = sink[8]
let sinks[79] = sink[9]
let sinks[80] = sink[10]
let sinks[95] = sink[11]
let sinks[96] = sink[12]
let sinks[111] = sink[13]
let sinks[112] = sink[14]
let sinks[127] = sink[15]
let sink_h = sink[16]

* report steps over the mean LSB
let lsb = (sinks[127] - sinks[0]) / 127
let step_lsb = (sinks[64] - sinks[63]) / lsb
let step_15_16_lsb = (sinks[16] - sinks[15]) / lsb
let step_31_32_lsb = (sinks[32] - sinks[31]) / lsb
let step_47_48_lsb = (sinks[48] - sinks[47]) / lsb
let step_79_80_lsb = (sinks[80] - sinks[79]) / lsb
let step_95_96_lsb = (sinks[96] - sinks[95]) / lsb
let step_111_112_lsb = (sinks[112] - sinks[111]) / lsb
let lsb_na = lsb * 1e9
let i127_ua = sinks[127] * 1e6
let ih_na = (sink_h - sinks[0]) * 1e9
echo "step_lsb = $&step_lsb"
echo "step_15_16_lsb = $&step_15_16_lsb"
echo "step_31_32_lsb = $&step_31_32_lsb"
echo "step_47_48_lsb = $&step_47_48_lsb"
echo "step_79_80_lsb = $&step_79_80_lsb"
echo "step_95_96_lsb = $&step_95_96_lsb"
echo "step_111_112_lsb = $&step_111_112_lsb"
echo "lsb_na = $&lsb_na"
echo "i127_ua = $&i127_ua"
echo "ih_na = $&ih_na"

* Find the worst residual at the segment boundaries. A pedestal just under
* the step ends the search below it and leaves the step less H, one just
* over it leaves H alone.
let boundary_residual = ih_na
foreach code 16 32 48 64 80 96 112
  let step_na = (sinks[$code] - sinks[$code - 1]) * 1e9
  let boundary_residual = max(boundary_residual, step_na - ih_na)
end
let boundary_residual_na = boundary_residual
echo "boundary_residual_na = $&boundary_residual_na"

.endc
.end
