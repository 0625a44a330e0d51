* Channel bias for block benches

* The channel's shared chain, its tap and the column's own reference, with
* VBN, VCAS and the two bias currents brought out as the blocks take them.
.subckt channel_bias IBIAS VBN VCAS IBOTA IBBUF SETTLE VDDA VSSA
Xbias IBIAS PGATE SETTLE VDDA VSSA bias
Xtap IBIAS PGATE VBN IBOTA IBBUF VDDA VSSA bias_tap
Xreference VBN VCAS VDDA VSSA reference
.ends channel_bias
