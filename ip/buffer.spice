* Output buffer
.subckt buffer IN OUT IB VDDA VSSA

* cascode bias from the 5 uA reference
XMR1 YR G1 VDDA VDDA sg13_hv_pmos w=40u l=1u ; gm/Id 15, saturated at 0.18 V
XMR2 G1 IB YR YR sg13_hv_pmos w=40u l=1u
XRB G1 IB VSSA rppd w=0.5u l=70u b=0 ; 36 kOhm, 0.18 V across XMR1 and XMCS

* cascoded current source
XMCS YC G1 VDDA VDDA sg13_hv_pmos w=340u l=1u ng=9 ; 45 uA
XMCC OUT IB YC YC sg13_hv_pmos w=340u l=1u ng=9

* follower, well on its source
XMF VSSA IN OUT OUT sg13_hv_pmos w=100u l=0.5u ng=4 ; gm/Id 13, low VSG for the bottom of the window

.ends buffer
