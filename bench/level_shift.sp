ENKOR level shifter bench: edges, delays, levels and idle current

* Supplies, one source per shifter so each current is its own
Vvdda_up vdda_up 0 {vdd}
Vvddd_up vddd_up 0 {vddd}
Vvddd_down vddd_down 0 {vddd}
Vvdda_src vdda_src 0 {vdd}

* VDDD-level input: high from 2 us to 6 us
Vup up_s 0 pwl(0 0 2u 0 2.005u {vddd} 6u {vddd} 6.005u 0)
Rup up_s up_a 1k
Cup up_a 0 5f

* VDDA-level input: high from 2 us to 6 us
Vdown down_s 0 pwl(0 0 2u 0 2.005u {vdd} 6u {vdd} 6.005u 0)
Rdown down_s down_a 1k
Cdown down_a 0 5f

* Shifters with their loads: a long logic line up, one logic input down
Xup up_a up_y vddd_up vdda_up 0 level_up
Cup_load up_y 0 3p
Xdown down_a down_y vddd_down 0 level_down
Cdown_load down_y 0 20f

.control
save vdda_up vddd_up up_a up_y down_a down_y vvdda_up#branch vvddd_up#branch vvddd_down#branch
echo "level_shift: transient to 10 us"
tran 1n 10u
let vdda = v(vdda_up)[0]
let vddd = v(vddd_up)[0]
let up_10 = 0.1 * vdda
let up_50 = 0.5 * vdda
let up_90 = 0.9 * vdda
let in_50 = 0.5 * vddd
let down_10 = 0.1 * vddd
let down_50 = 0.5 * vddd
let down_90 = 0.9 * vddd

* Shift up: levels after each edge
meas tran up_high find v(up_y) at=5.9u
meas tran up_low find v(up_y) at=9.9u
meas tran up_low_start find v(up_y) at=1.9u
let up_level_errors = (up_high lt up_90) + (up_low gt up_10) + (up_low_start gt up_10)
echo "up_level_errors = $&up_level_errors"

* Shift up: edges into 3 pF
meas tran up_rise trig v(up_y) val=$&up_10 rise=1 targ v(up_y) val=$&up_90 rise=1
meas tran up_fall trig v(up_y) val=$&up_90 fall=1 targ v(up_y) val=$&up_10 fall=1
meas tran up_delay_rise trig v(up_a) val=$&in_50 rise=1 targ v(up_y) val=$&up_50 rise=1
meas tran up_delay_fall trig v(up_a) val=$&in_50 fall=1 targ v(up_y) val=$&up_50 fall=1
let up_rise_ns = up_rise * 1e9
let up_fall_ns = up_fall * 1e9
let up_delay_rise_ns = up_delay_rise * 1e9
let up_delay_fall_ns = up_delay_fall * 1e9
echo "up_rise_ns = $&up_rise_ns"
echo "up_fall_ns = $&up_fall_ns"
echo "up_delay_rise_ns = $&up_delay_rise_ns"
echo "up_delay_fall_ns = $&up_delay_fall_ns"

* Shift up: idle current with the input high and low
meas tran up_idle_high_a avg i(vvdda_up) from=4u to=5.9u
meas tran up_idle_high_d avg i(vvddd_up) from=4u to=5.9u
meas tran up_idle_low_a avg i(vvdda_up) from=8u to=9.9u
meas tran up_idle_low_d avg i(vvddd_up) from=8u to=9.9u
let up_idle_na = max(abs(up_idle_high_a) + abs(up_idle_high_d), abs(up_idle_low_a) + abs(up_idle_low_d)) * 1e9
echo "up_idle_na = $&up_idle_na"

* Shift down: levels, edges and idle current
* Delays start where the input leaves its rail, since the thick-oxide
* inverter trips well below VDDA/2.
meas tran down_high find v(down_y) at=5.9u
meas tran down_low find v(down_y) at=9.9u
let down_level_errors = (down_high lt down_90) + (down_low gt down_10)
echo "down_level_errors = $&down_level_errors"
meas tran down_delay_rise trig v(down_a) val=$&up_10 rise=1 targ v(down_y) val=$&down_50 rise=1
meas tran down_delay_fall trig v(down_a) val=$&up_90 fall=1 targ v(down_y) val=$&down_50 fall=1
let down_delay_rise_ns = down_delay_rise * 1e9
let down_delay_fall_ns = down_delay_fall * 1e9
echo "down_delay_rise_ns = $&down_delay_rise_ns"
echo "down_delay_fall_ns = $&down_delay_fall_ns"
meas tran down_idle_high avg i(vvddd_down) from=4u to=5.9u
meas tran down_idle_low avg i(vvddd_down) from=8u to=9.9u
let down_idle_na = max(abs(down_idle_high), abs(down_idle_low)) * 1e9
echo "down_idle_na = $&down_idle_na"

* Sum the level errors, worst edges
let level_errors = up_level_errors + down_level_errors
let up_edge_ns = max(up_rise_ns, up_fall_ns)
let down_delay_ns = max(down_delay_rise_ns, down_delay_fall_ns)
echo "level_errors = $&level_errors"
echo "up_edge_ns = $&up_edge_ns"
echo "down_delay_ns = $&down_delay_ns"
.endc

.end
