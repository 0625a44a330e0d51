ENKOR integrator reset settling from both rails at both gains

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

* gain select, one integrator at each gain
VGHIGH ghigh_s 0 0
RGHIGH ghigh_s ghigh 1k
VGLOW glow_s 0 {vdd}
RGLOW glow_s glow 1k

* Hold each 1 uA drive for 50 us so that COL also leaves VREF by about 1 V,
* as it does in an early calibration trial.
IDRV 0 pix pwl(0 0 5u 0 5.01u 1u 55u 1u 55.01u 0 70u 0 70.01u -1u 120u -1u 120.01u 0)
RPIX pix 0 1G
CCOL pix 0 20p
RCOL pix sum 5k
CDAC sum 0 2p

* integrator, buffer and loads
XI sum sum ref int rsth ghigh ibo vdda vssa integrator
CCMP int 0 0.1p
XB int out ibb vdda vssa buffer
COUT out 0 10p

* Low gain takes twice the drive, 100 pC, so that INT reaches its rail on
* 50 pF and COL leaves VREF as in high gain.
IO2 ibo2 0 5u
RO2 ibo2 0 10meg
IB2 ibb2 0 5u
RB2 ibb2 0 10meg
IDRV2 0 pix2 pwl(0 0 5u 0 5.01u 2u 55u 2u 55.01u 0 70u 0 70.01u -2u 120u -2u 120.01u 0)
RPIX2 pix2 0 1G
CCOL2 pix2 0 20p
RCOL2 pix2 sum2 5k
CDAC2 sum2 0 2p
XI2 sum2 sum2 ref int2 rsth glow ibo2 vdda vssa integrator
CCMP2 int2 0 0.1p
XB2 int2 out2 ibb2 vdda vssa buffer
COUT2 out2 0 10p

.control
save v(out) v(out2)
tran 5n 135u 0 20n

* final values before each release
meas tran out_after_low avg v(out) from=69u to=70u
meas tran out_after_high avg v(out) from=134u to=135u
meas tran out2_after_low avg v(out2) from=69u to=70u
meas tran out2_after_high avg v(out2) from=134u to=135u

* last exit from the 1 mV band after each reset edge
let late_low = (abs(v(out) - out_after_low) gt 1m) * (time gt 55.005u) * (time lt 70u)
let late_high = (abs(v(out) - out_after_high) gt 1m) * (time gt 120.005u) * (time lt 135u)
let settle_low = (vecmax(late_low * time) - 55.005u) * 1e6
let settle_high = (vecmax(late_high * time) - 120.005u) * 1e6
let settle = max(settle_low, settle_high)
echo "settle_low_us = $&settle_low"
echo "settle_high_us = $&settle_high"
echo "settle_us = $&settle"

* the same at low gain
let late2_low = (abs(v(out2) - out2_after_low) gt 1m) * (time gt 55.005u) * (time lt 70u)
let late2_high = (abs(v(out2) - out2_after_high) gt 1m) * (time gt 120.005u) * (time lt 135u)
let settle2_low = (vecmax(late2_low * time) - 55.005u) * 1e6
let settle2_high = (vecmax(late2_high * time) - 120.005u) * 1e6
let settle2 = max(settle2_low, settle2_high)
echo "low_gain_settle_low_us = $&settle2_low"
echo "low_gain_settle_high_us = $&settle2_high"
echo "low_gain_settle_us = $&settle2"
.endc
.end
