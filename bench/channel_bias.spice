* Channel bias for block benches

* The channel's shared chain, its tap and the column's own reference, with
* VBN, VCAS and the two bias currents brought out as the blocks take them.
.subckt channel_bias IBIAS VBN VCAS IBOTA IBBUF SETTLE VDDA VSSA
Xbias IBIAS PGATE SETTLE VDDA VSSA bias
Xtap IBIAS PGATE VBN IBOTA IBBUF VDDA VSSA bias_tap
Xreference VBN VCAS VDDA VSSA reference
.ends channel_bias

* The column's integrator held in reset at high gain, and its output buffer
* at VREF, as loads on the tap's two sinks
.subckt bias_pin_loads VREF IBOTA IBBUF VDDA VSSA
Xintegrator SUM SUM VREF INT VDDA VSSA IBOTA VDDA VSSA integrator
Xbuffer VREF OUT IBBUF VDDA VSSA buffer
Cout OUT 0 10p
Cwire_out OUT 0 100f
.ends bias_pin_loads
