ENKOR integrator reset settling from both rails

.include ../ip/integrator.spice

* supplies
VDD vdda 0 {vdd}
VSS vssa 0 0

* reference, decoupled
VREF vrefs 0 1.5
RREF vrefs ref 1k
CREF ref 0 100p

* bias sinks
IO ibo 0 5u
RO ibo 0 10meg
IB ibb 0 5u
RB ibb 0 10meg

* reset pulses, 10 ns edges
VRST rsts 0 pwl(0 {vdd} 5u {vdd} 5.01u 0 55u 0 55.01u {vdd} 70u {vdd} 70.01u 0 120u 0 120.01u {vdd})
RRST rsts rsth 1k

* Hold each 1 uA drive for 50 us so that COL also leaves VREF by about 1 V,
* as it does in an early calibration trial.
IDRV 0 pix pwl(0 0 5u 0 5.01u 1u 55u 1u 55.01u 0 70u 0 70.01u -1u 120u -1u 120.01u 0)
RPIX pix 0 1G
CCOL pix 0 20p
RCOL pix sum 5k
CDAC sum 0 2p

* integrator, buffer and loads
XI sum sum ref int rsth ibo vdda vssa integrator
CCMP int 0 0.1p
XB int out ibb vdda vssa buffer
COUT out 0 10p

.control
save v(out)
tran 5n 135u 0 20n

* final values before each release
meas tran out_after_low avg v(out) from=69u to=70u
meas tran out_after_high avg v(out) from=134u to=135u

* last exit from the 1 mV band after each reset edge
let late_low = (abs(v(out) - out_after_low) gt 1m) * (time gt 55.005u) * (time lt 70u)
let late_high = (abs(v(out) - out_after_high) gt 1m) * (time gt 120.005u) * (time lt 135u)
let settle_low = (vecmax(late_low * time) - 55.005u) * 1e6
let settle_high = (vecmax(late_high * time) - 120.005u) * 1e6
let settle = max(settle_low, settle_high)
echo "settle_low_us = $&settle_low"
echo "settle_high_us = $&settle_high"
echo "settle_us = $&settle"
.endc
.end
