ENKOR integrator loop gain, integrate loops at both gains and reset loop
.include ../ip/bias.spice
.include ../ip/bias_tap.spice
.include ../ip/reference.spice
.include ../ip/buffer.spice
.include ../ip/comparator.spice
.include ../ip/dac_switch.spice
.include ../ip/dac_array.spice
.include channel_bias.spice
.include ../ip/integrator.spice
.include pixel.spice

* Each loop is broken between the integrator's SUM and INN ports, which the
* channel joins. A 1 GH inductor closes the break for the operating point.

* supplies
VDD vdda 0 {vdd}
VSS vssa 0 0

* reference, decoupled
VREF vrefs 0 1.5
RREF vrefs ref 1k
CREF ref 0 100p

* dark row at full-scale pedestal, met by the DAC at code 127
Vsel sel 0 1

* switch gates through 1 kOhm
VRSTI rsti_s 0 0
RRSTI rsti_s rsti 1k
VRSTR rstr_s 0 {vdd}
RRSTR rstr_s rstr 1k

* gain select through 1 kOhm, high gain but in the low-gain loop
VGHIGH ghigh_s 0 0
RGHIGH ghigh_s ghigh 1k
VGLOW glow_s 0 {vdd}
RGLOW glow_s glow 1k

* bias blocks, one a loop, from 10 uA with 10 MOhm beside it
IBIASI 0 ibias_i 10u
RBIASI ibias_i 0 10meg
XBIASI ibias_i vbn_i vcas_i ibo_i ibb_i vssa vdda vssa channel_bias
IBIASR 0 ibias_r 10u
RBIASR ibias_r 0 10meg
XBIASR ibias_r vbn_r vcas_r ibo_r ibb_r vssa vdda vssa channel_bias
IBIASL 0 ibias_l 10u
RBIASL ibias_l 0 10meg
XBIASL ibias_l vbn_l vcas_l ibo_l ibb_l vssa vdda vssa channel_bias

* integrate loop, switch off
XII sum_i inn_i ref int_i rsti ghigh ibo_i vdda vssa integrator

* The capacitor is open at DC, so a second 1 GH inductor across it sets the
* operating point. It resonates with 10 pF near 1.6 Hz.
LDCI int_i sum_i 1G

* integrate loop break and column
LBRKI sum_i inn_i 1G
CBRKI inn_i inji 1
VINJI inji 0 dc 0 ac 1
XPIXI sum_i sel 0 pixel iped=1.275u

* integrate loop load: buffer with the output pad, comparator
XBI int_i out_i ibb_i vdda vssa buffer
COUTI out_i 0 10p
XCMPI ref int_i 0 q_i vdda vssa comparator

* DAC at full scale on the summing node
XSWI vcas_i vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ cg_i_0 cg_i_1 cg_i_2 cg_i_3 cg_i_4 cg_i_5 cg_i_6 cg_i_7 cg_i_8 cg_i_9 cg_i_10 cg_i_11 vdda vssa dac_switch
XDACI sum_i vbn_i cg_i_0 cg_i_1 cg_i_2 cg_i_3 cg_i_4 cg_i_5 cg_i_6 cg_i_7 cg_i_8 cg_i_9 cg_i_10 cg_i_11 vssa dac_array

* reset loop, switch on
XIR sum_r inn_r ref int_r rstr ghigh ibo_r vdda vssa integrator

* reset loop break and column
LBRKR sum_r inn_r 1G
CBRKR inn_r injr 1
VINJR injr 0 dc 0 ac 1
XPIXR sum_r sel 0 pixel iped=1.275u

* reset loop load: buffer with the output pad, comparator
XBR int_r out_r ibb_r vdda vssa buffer
COUTR out_r 0 10p
XCMPR ref int_r 0 q_r vdda vssa comparator

* DAC at full scale on the summing node
XSWR vcas_r vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ cg_r_0 cg_r_1 cg_r_2 cg_r_3 cg_r_4 cg_r_5 cg_r_6 cg_r_7 cg_r_8 cg_r_9 cg_r_10 cg_r_11 vdda vssa dac_switch
XDACR sum_r vbn_r cg_r_0 cg_r_1 cg_r_2 cg_r_3 cg_r_4 cg_r_5 cg_r_6 cg_r_7 cg_r_8 cg_r_9 cg_r_10 cg_r_11 vssa dac_array

* integrate loop at low gain, switch off, CF2 on
XIL sum_l inn_l ref int_l rsti glow ibo_l vdda vssa integrator
LDCL int_l sum_l 1G

* low-gain loop break and column
LBRKL sum_l inn_l 1G
CBRKL inn_l injl 1
VINJL injl 0 dc 0 ac 1
XPIXL sum_l sel 0 pixel iped=1.275u

* low-gain loop load: buffer with the output pad, comparator
XBL int_l out_l ibb_l vdda vssa buffer
COUTL out_l 0 10p
XCMPL ref int_l 0 q_l vdda vssa comparator

* DAC at full scale on the summing node
XSWL vcas_l vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ cg_l_0 cg_l_1 cg_l_2 cg_l_3 cg_l_4 cg_l_5 cg_l_6 cg_l_7 cg_l_8 cg_l_9 cg_l_10 cg_l_11 vdda vssa dac_switch
XDACL sum_l vbn_l cg_l_0 cg_l_1 cg_l_2 cg_l_3 cg_l_4 cg_l_5 cg_l_6 cg_l_7 cg_l_8 cg_l_9 cg_l_10 cg_l_11 vssa dac_array

* Skip the direct Newton attempt on the operating point, which stalls on
* the weakly biased stack nodes of the array.
.option noopiter

.control
save v(sum_i) v(inn_i) v(sum_r) v(inn_r) v(sum_l) v(inn_l)
ac dec 50 100 10g

* loop gains
let loop_integrate = -v(sum_i)/v(inn_i)
let loop_reset = -v(sum_r)/v(inn_r)
let loop_low = -v(sum_l)/v(inn_l)
let gain_integrate = db(loop_integrate)
let gain_reset = db(loop_reset)
let gain_low = db(loop_low)
let phase_integrate = 180/pi*cph(loop_integrate)
let phase_reset = 180/pi*cph(loop_reset)
let phase_low = 180/pi*cph(loop_low)

* crossings
meas ac ugf_integrate_hz when gain_integrate=0
meas ac ugf_reset_hz when gain_reset=0
meas ac ugf_low_hz when gain_low=0
meas ac phase_integrate_deg find phase_integrate when gain_integrate=0
meas ac phase_reset_deg find phase_reset when gain_reset=0
meas ac phase_low_deg find phase_low when gain_low=0
meas ac gain180_integrate_db find gain_integrate when phase_integrate=-180
meas ac gain180_reset_db find gain_reset when phase_reset=-180
meas ac gain180_low_db find gain_low when phase_low=-180

* margins
let pm_integrate = 180 + phase_integrate_deg
let pm_reset = 180 + phase_reset_deg
let pm_low = 180 + phase_low_deg
let pm = min(min(pm_integrate, pm_reset), pm_low)
let gm_integrate = -gain180_integrate_db
let gm_reset = -gain180_reset_db
let gm_low = -gain180_low_db
let ugf_integrate = ugf_integrate_hz/1e6
let ugf_reset = ugf_reset_hz/1e6
let ugf_low = ugf_low_hz/1e6
echo "pm_deg = $&pm"
echo "pm_integrate_deg = $&pm_integrate"
echo "pm_reset_deg = $&pm_reset"
echo "pm_low_deg = $&pm_low"
echo "gm_integrate_db = $&gm_integrate"
echo "gm_reset_db = $&gm_reset"
echo "gm_low_db = $&gm_low"
echo "ugf_integrate_mhz = $&ugf_integrate"
echo "ugf_reset_mhz = $&ugf_reset"
echo "ugf_low_mhz = $&ugf_low"

* write both loop gains for the datasheet
set wr_singlescale
set wr_vecnames
set numdgt=6
wrdata loop_gain.txt gain_integrate phase_integrate gain_reset phase_reset gain_low phase_low
.endc
.end
