ENKOR integrator and buffer output swing at both gains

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

* reset released at 5 us
VRST rsts 0 pwl(0 {vdd} 5u {vdd} 5.01u 0)
RRST rsts rsth 1k

* gain select, one integrator at each gain
VGHIGH ghigh_s 0 0
RGHIGH ghigh_s ghigh 1k
VGLOW glow_s 0 {vdd}
RGLOW glow_s glow 1k

* column drive, 1 uA out to the top rail and 1 uA in for the ramp
IDRV 0 pix pwl(0 0 5u 0 5.01u -1u 25u -1u 25.02u 1u)
RPIX pix 0 1G
CCOL pix 0 20p
RCOL pix sum 5k
CDAC sum 0 2p

* integrator, buffer and loads
XI sum sum ref int rsth ghigh ibo vdda vssa integrator
CCMP int 0 0.1p
XB int out ibb vdda vssa buffer
COUT out 0 10p

* Low gain takes five times the drive on its 50 pF, so that both ramps run
* at the same rate.
IO2 ibo2 0 5u
RO2 ibo2 0 10meg
IB2 ibb2 0 5u
RB2 ibb2 0 10meg
IDRV2 0 pix2 pwl(0 0 5u 0 5.01u -5u 25u -5u 25.02u 5u)
RPIX2 pix2 0 1G
CCOL2 pix2 0 20p
RCOL2 pix2 sum2 5k
CDAC2 sum2 0 2p
XI2 sum2 sum2 ref int2 rsth glow ibo2 vdda vssa integrator
CCMP2 int2 0 0.1p
XB2 int2 out2 ibb2 vdda vssa buffer
COUT2 out2 0 10p

.control
save v(out) v(int) v(ref) v(out2) v(int2)
tran 50n 65u 25u 20n

* resample the downward ramps
linearize v(out) v(int) v(ref) v(out2) v(int2)
wrdata swing.txt v(out) v(int) v(ref)
wrdata swing_low_gain.txt v(out2) v(int2) v(ref)
echo "swing: wrote ramp data"
.endc
.end
