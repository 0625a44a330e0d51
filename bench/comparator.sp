ENKOR comparator bench: rail decisions, offset ramp, delay, kickback and idle current

* Supplies
Vvdda vdda 0 {vdd}
Vvddd vddd 0 {vddd}

* VREF through 1 kOhm, decoupled
Vref ref_s 0 1.5
Rref ref_s inp 1k
Cref inp 0 10p

* INT stand-in: each rail, then a ramp of 1 mV a strobe through VREF and back,
* 25 mV either side, about six times the offset budget's sigma
Vint int_s 0 pwl(0 0.2 5u 0.2 5.05u {vdd-0.2} 10u {vdd-0.2} 10.05u 0.2 15u 0.2
+ 15.05u 1.475 20u 1.475 45u 1.525 70u 1.475)
Rint int_s inn 5k
Cint inn 0 10p

* Strobe at VDDD, stopped at 70 us for the idle window
Vclk clk_s 0 pulse(0 {vddd} 0.5u 5n 5n 0.25u 0.5u 139)
Rclk clk_s cmp_clk 1k

* Strobe path, comparator and CMP path as in the channel
Xup cmp_clk clkh vddd vdda 0 level_up
Xcmp inp inn clkh q vdda 0 comparator
Xdown q cmp vddd 0 level_down
Ccmp cmp 0 20f

* Tighten the truncation error of the time step. Under the default trtol of
* 7 a strobe stalled the step at 2.5e-20 s on the VREF node at ff with wcs
* passives, 3.6 V and 70 C.
.option trtol=1

.control
save vdda vddd int_s inp inn cmp_clk clkh q cmp vvdda#branch vvddd#branch
echo "comparator: transient to 80 us"
tran 20n 80u
let half = v(vddd)[0]/2

* Decisions at the rails
meas tran q_low_rail find v(cmp) at=4.9u
meas tran q_high_rail find v(cmp) at=9.9u
meas tran q_low_again find v(cmp) at=14.9u
let rail_errors = (q_low_rail lt half) + (q_high_rail gt half) + (q_low_again lt half)
echo "rail_errors = $&rail_errors"

* Delay from strobe to CMP at full overdrive
meas tran delay_rail trig v(cmp_clk) val=$&half rise=11 targ v(cmp) val=$&half fall=1 td=5.2u
let delay_rail_ns = delay_rail * 1e9
echo "delay_rail_ns = $&delay_rail_ns"

* Offset and hysteresis from the two ramps
meas tran flip_up when v(cmp)=$&half fall=1 td=20.2u
meas tran flip_down when v(cmp)=$&half rise=1 td=45.2u
meas tran int_up find v(int_s) at=flip_up
meas tran int_down find v(int_s) at=flip_down
let offset_mv = ((int_up + int_down) / 2 - 1.5) * 1000
let hysteresis_mv = (int_up - int_down) * 1000
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"

* Delay at the flip, where the overdrive is under one ramp step
let strobe_up = floor(flip_up * 2e6) * 0.5e-6 + 2.5n
let delay_small_ns = (flip_up - strobe_up) * 1e9
echo "delay_small_ns = $&delay_small_ns"

* Kickback against the undisturbed sources
let kick_inn = v(inn) - v(int_s)
let kick_inp = v(inp) - 1.5
meas tran kick_inn_max max kick_inn from=30u to=35u
meas tran kick_inn_min min kick_inn from=30u to=35u
meas tran kick_inp_max max kick_inp from=30u to=35u
meas tran kick_inp_min min kick_inp from=30u to=35u
let kick_inn_mv = max(abs(kick_inn_max), abs(kick_inn_min)) * 1000
let kick_inp_mv = max(abs(kick_inp_max), abs(kick_inp_min)) * 1000
echo "kick_inn_mv = $&kick_inn_mv"
echo "kick_inp_mv = $&kick_inp_mv"

* Idle supply current after the last strobe
meas tran idle_vdda avg i(vvdda) from=72u to=80u
meas tran idle_vddd avg i(vvddd) from=72u to=80u
let idle_na = (abs(idle_vdda) + abs(idle_vddd)) * 1e9
echo "idle_na = $&idle_na"

* Supply charge per decision
meas tran strobe_charge integ i(vvdda) from=30u to=35u
let energy_pj = abs(strobe_charge) * v(vdda)[0] / 10 * 1e12
echo "energy_pj = $&energy_pj"
.endc

.end
