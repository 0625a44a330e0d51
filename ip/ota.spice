* Integrator amplifier
.subckt ota INP INN OUT IB VDDA VSSA

* bias reference and mirrors
XMB IB IB VDDA VDDA sg13_hv_pmos w=20u l=2u ; 5 uA, headroom for the tail at 3.0 V
XMT TAIL IB VDDA VDDA sg13_hv_pmos w=40u l=2u ng=2 ; 10 uA tail
XM6 OUT IB VDDA VDDA sg13_hv_pmos w=170u l=2u ng=9 ; 43 uA, ratio trimmed for channel-length modulation

* input pair, wells on the tail
XM1 X INP TAIL TAIL sg13_hv_pmos w=15u l=3u ; gm/Id 7 sets GBW with CC, 1 mV sigma
XM2 D2 INN TAIL TAIL sg13_hv_pmos w=15u l=3u

* first-stage load
XM3 D2 D2 VSSA VSSA sg13_hv_nmos w=10u l=5u ; 50 um2, 1.5 mV sigma referred to the input
XM4 X D2 VSSA VSSA sg13_hv_nmos w=10u l=5u

* second stage
XM5 OUT X VSSA VSSA sg13_hv_nmos w=18u l=1u ng=2 ; current density of XM3, sinks to 0.2 V

* Clamp on the first stage's output
* With INT at its lower rail X would rise to VDDA, taking XM1 into triode and
* the tail up with it, and the tail would then follow COL as the pixel charges
* it. Through XM1's gate that ramp drove the shared VREF, about 8 nA a column
* in a bank. This PMOS, its gate on the load diode D2, conducts once X stands
* a threshold above D2, which in normal operation it does not (X = D2 when
* balanced). With INT railed low D2 falls near 0 V and X is held near 1.5 V,
* so XM1 stays in saturation and the tail moves by about 0.09 V once. Its
* well is on VDDA: with the well on X the operating point failed every
* stepping method. A stack of two NMOS diodes did the same but left a
* floating node between them, which stopped the time step in calibration
* runs.
XMC X D2 VSSA VDDA sg13_hv_pmos w=10u l=1u ; sinks the 10 uA tail when clamping; at X = D2 its leakage moves the offset by under 1 uV

* Miller compensation
XCC Z OUT cap_cmim w=57.7u l=57.7u ; 5 pF, loop unity near 1 MHz
XRZ X Z VSSA rppd w=1u l=11u b=0 ; 2.9 kOhm, near 1/gm of XM5

.ends ota
