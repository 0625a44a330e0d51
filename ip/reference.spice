* reference: the column's DAC gate and cascode levels

* The column's feed current enters VBN. The diode and the units share the
* column's VSSA, so a drop along the bank moves both alike.

.subckt reference VBN VCAS VDDA VSSA

* reference diode: 254 units at unit density, one 0.6 um finger per unit
XMRA VBN VBN mra VSSA sg13_hv_nmos w=152.4u l=10u ng=254
XMRB mra VBN mrb VSSA sg13_hv_nmos w=152.4u l=10u ng=254
XMRC mrb VBN mrc VSSA sg13_hv_nmos w=152.4u l=10u ng=254
XMRD mrc VBN VSSA VSSA sg13_hv_nmos w=152.4u l=10u ng=254

* Mirror a quarter of the feed for the cascode level
* Only a gate joins VBN here, so the cascode side adds no noise to the DAC.
XMKA cas_p VBN mka VSSA sg13_hv_nmos w=38.4u l=10u ng=64 ; 64 units, 0.64 uA
XMKB mka VBN mkb VSSA sg13_hv_nmos w=38.4u l=10u ng=64
XMKC mkb VBN mkc VSSA sg13_hv_nmos w=38.4u l=10u ng=64
XMKD mkc VBN VSSA VSSA sg13_hv_nmos w=38.4u l=10u ng=64
XMLD cas_p cas_p VDDA VDDA sg13_hv_pmos w=2u l=10u
XMLM VCAS cas_p VDDA VDDA sg13_hv_pmos w=2u l=10u

* cascode level, about 0.45 V above the cascode VGS at 10 nA
XMC VCAS VCAS VSSA VSSA sg13_hv_nmos w=1u l=10u ; the density of 4u x 10u at 2.54 uA

* VCAS decoupling, 10 pF
* Switching four segments on shares VCAS with 64 cascode gates and their
* lines, which pulled VCAS from 0.95 V to 18 mV with no capacitor. 10 pF holds
* the dip near 50 mV.
XCcas VCAS VSSA cap_cmim w=81.6u l=81.6u

.ends reference
