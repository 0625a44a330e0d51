ENKOR integrator loop gain, integrate and reset loops

* Each loop is broken at the gate of the OTA's INN input, which sits inside the
* integrator, so both copies below repeat the integrator's feedback capacitor,
* reset switch and dummy with exactly the sizes of the integrator subcircuit.
* A 1 GH inductor closes the break for the operating point.

* supplies
VDD vdda 0 {vdd}
VSS vssa 0 0

* reference, decoupled
VREF vrefs 0 1.5
RREF vrefs ref 1k
CREF ref 0 100p

* switch gates through 1 kOhm
VRSTI rsti_s 0 0
RRSTI rsti_s rsti 1k
VRSTR rstr_s 0 {vdd}
RRSTR rstr_s rstr 1k

* bias sinks
IOTAI ibo_i 0 5u
ROTAI ibo_i 0 10meg
IBUFI ibb_i 0 5u
RBUFI ibb_i 0 10meg
IOTAR ibo_r 0 5u
ROTAR ibo_r 0 10meg
IBUFR ibb_r 0 5u
RBUFR ibb_r 0 10meg

* integrate loop, switch off
XAI ref inn_i int_i ibo_i vdda vssa ota
XCFI sum_i int_i cap_cmim w=81.6u l=81.6u
XMSI int_i rsti sum_i vssa sg13_hv_nmos w=7u l=0.5u
XMDI sum_i rstbi sum_i vssa sg13_hv_nmos w=3.5u l=0.5u
XMIPI rstbi rsti vdda vdda sg13_hv_pmos w=2u l=0.5u
XMINI rstbi rsti vssa vssa sg13_hv_nmos w=1u l=0.5u

* The capacitor is open at DC, so a second 1 GH inductor across it sets the
* operating point. It resonates with 10 pF near 1.6 Hz.
LDCI int_i sum_i 1G

* integrate loop break and column
LBRKI sum_i inn_i 1G
CBRKI inn_i inji 1
VINJI inji 0 dc 0 ac 1
CDACI sum_i 0 2p
RCOLI sum_i pix_i 5k
CCOLI pix_i 0 20p
RPIXI pix_i 0 1G

* integrate loop load
XBI int_i out_i ibb_i vdda vssa buffer
COUTI out_i 0 10p
CCMPI int_i 0 0.1p

* reset loop, switch on
XAR ref inn_r int_r ibo_r vdda vssa ota
XCFR sum_r int_r cap_cmim w=81.6u l=81.6u
XMSR int_r rstr sum_r vssa sg13_hv_nmos w=7u l=0.5u
XMDR sum_r rstbr sum_r vssa sg13_hv_nmos w=3.5u l=0.5u
XMIPR rstbr rstr vdda vdda sg13_hv_pmos w=2u l=0.5u
XMINR rstbr rstr vssa vssa sg13_hv_nmos w=1u l=0.5u

* reset loop break and column
LBRKR sum_r inn_r 1G
CBRKR inn_r injr 1
VINJR injr 0 dc 0 ac 1
CDACR sum_r 0 2p
RCOLR sum_r pix_r 5k
CCOLR pix_r 0 20p
RPIXR pix_r 0 1G

* reset loop load
XBR int_r out_r ibb_r vdda vssa buffer
COUTR out_r 0 10p
CCMPR int_r 0 0.1p

.control
save v(sum_i) v(inn_i) v(sum_r) v(inn_r)
ac dec 50 100 10g

* loop gains
let loop_integrate = -v(sum_i)/v(inn_i)
let loop_reset = -v(sum_r)/v(inn_r)
let gain_integrate = db(loop_integrate)
let gain_reset = db(loop_reset)
let phase_integrate = 180/pi*cph(loop_integrate)
let phase_reset = 180/pi*cph(loop_reset)

* crossings
meas ac ugf_integrate_hz when gain_integrate=0
meas ac ugf_reset_hz when gain_reset=0
meas ac phase_integrate_deg find phase_integrate when gain_integrate=0
meas ac phase_reset_deg find phase_reset when gain_reset=0
meas ac gain180_integrate_db find gain_integrate when phase_integrate=-180
meas ac gain180_reset_db find gain_reset when phase_reset=-180

* margins
let pm_integrate = 180 + phase_integrate_deg
let pm_reset = 180 + phase_reset_deg
let pm = min(pm_integrate, pm_reset)
let gm_integrate = -gain180_integrate_db
let gm_reset = -gain180_reset_db
let ugf_reset = ugf_reset_hz/1e6
echo "pm_deg = $&pm"
echo "pm_integrate_deg = $&pm_integrate"
echo "pm_reset_deg = $&pm_reset"
echo "gm_integrate_db = $&gm_integrate"
echo "gm_reset_db = $&gm_reset"
echo "ugf_reset_mhz = $&ugf_reset"
.endc
.end
