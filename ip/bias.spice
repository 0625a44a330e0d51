* bias: channel bias and DAC reference

* Sizes are set by flicker noise on the path from IBIAS to VBN. Every device
* there is near 700 um2 of gate at gm/Id 5 or below, so that each one adds
* under 0.01 nA rms at the 1.275 uA full scale (50 Hz to 2.5 kHz).

.subckt bias IBIAS VBN VCAS IBOTA IBBUF VDDA VSSA

* input diode, 10 uA
XMN1A IBIAS IBIAS mn1 VSSA sg13_hv_nmos w=36u l=10u ng=4
XMN1B mn1 IBIAS VSSA VSSA sg13_hv_nmos w=36u l=10u ng=4

* feed of the PMOS mirror, 10 uA
XMN2A pgate IBIAS mn2 VSSA sg13_hv_nmos w=36u l=10u ng=4
XMN2B mn2 IBIAS VSSA VSSA sg13_hv_nmos w=36u l=10u ng=4

* OTA and buffer bias sinks, 5 uA each
XMN3A IBOTA IBIAS mn3 VSSA sg13_hv_nmos w=18u l=10u ng=2
XMN3B mn3 IBIAS VSSA VSSA sg13_hv_nmos w=18u l=10u ng=2
XMN4A IBBUF IBIAS mn4 VSSA sg13_hv_nmos w=18u l=10u ng=2
XMN4B mn4 IBIAS VSSA VSSA sg13_hv_nmos w=18u l=10u ng=2

* PMOS mirror diode, 10 uA, gm/Id near 2.5
XMP1A mp1a pgate VDDA VDDA sg13_hv_pmos w=40u l=10u ng=4
XMP1B mp1b pgate mp1a VDDA sg13_hv_pmos w=40u l=10u ng=4
XMP1C mp1c pgate mp1b VDDA sg13_hv_pmos w=40u l=10u ng=4
XMP1D pgate pgate mp1c VDDA sg13_hv_pmos w=40u l=10u ng=4

* reference feed, 2.54 uA: one quarter of the diode less 1.6 %
XMP2A mp2a pgate VDDA VDDA sg13_hv_pmos w=10.16u l=10u
XMP2B mp2b pgate mp2a VDDA sg13_hv_pmos w=10.16u l=10u
XMP2C mp2c pgate mp2b VDDA sg13_hv_pmos w=10.16u l=10u
XMP2D VBN pgate mp2c VDDA sg13_hv_pmos w=10.16u l=10u

* reference diode: 254 units at unit density, one 0.6 um finger per unit
XMR1 VBN VBN mr1 VSSA sg13_hv_nmos w=152.4u l=10u ng=254
XMR2 mr1 VBN mr2 VSSA sg13_hv_nmos w=152.4u l=10u ng=254
XMR3 mr2 VBN mr3 VSSA sg13_hv_nmos w=152.4u l=10u ng=254
XMR4 mr3 VBN VSSA VSSA sg13_hv_nmos w=152.4u l=10u ng=254

* cascode level feed, 2.54 uA
XMP3A mp3a pgate VDDA VDDA sg13_hv_pmos w=10.16u l=10u
XMP3B mp3b pgate mp3a VDDA sg13_hv_pmos w=10.16u l=10u
XMP3C mp3c pgate mp3b VDDA sg13_hv_pmos w=10.16u l=10u
XMP3D VCAS pgate mp3c VDDA sg13_hv_pmos w=10.16u l=10u

* cascode level: about 0.45 V above the 10 nA cascode VGS
XMC1 VCAS VCAS VSSA VSSA sg13_hv_nmos w=4u l=10u

.ends bias
