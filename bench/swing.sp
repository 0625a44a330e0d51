ENKOR integrator and buffer output swing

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

* column drive, 1 uA out to the top rail and 1 uA in for the ramp
IDRV 0 pix pwl(0 0 5u 0 5.01u -1u 25u -1u 25.02u 1u)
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
save v(out) v(int) v(ref)
tran 50n 65u 25u 20n

* resample the downward ramp
linearize v(out) v(int) v(ref)
wrdata swing.txt v(out) v(int) v(ref)
echo "swing: wrote ramp data"
.endc
.end
