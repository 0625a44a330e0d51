* bias: channel bias and DAC reference

* Every device from IBIAS to VBN is sized for its flicker noise, which reaches
* all 127 units coherently. In strong inversion that noise falls with length
* alone, so the mirrors are long stacks (gm/Id 3.6 for the NMOS pair, 1.5 for
* the PMOS pair) and each adds 0.005 to 0.009 nA rms at the 1.275 uA full scale.

.subckt bias IBIAS VBN VCAS IBOTA IBBUF VDDA VSSA

* input diode, 10 uA, six 36u x 10u in series
XMN1A IBIAS IBIAS mn1a VSSA sg13_hv_nmos w=36u l=10u ng=4
XMN1B mn1a IBIAS mn1b VSSA sg13_hv_nmos w=36u l=10u ng=4
XMN1C mn1b IBIAS mn1c VSSA sg13_hv_nmos w=36u l=10u ng=4
XMN1D mn1c IBIAS mn1d VSSA sg13_hv_nmos w=36u l=10u ng=4
XMN1E mn1d IBIAS mn1e VSSA sg13_hv_nmos w=36u l=10u ng=4
XMN1F mn1e IBIAS VSSA VSSA sg13_hv_nmos w=36u l=10u ng=4

* PMOS mirror feed, 10 uA
XMN2A pgate IBIAS mn2a VSSA sg13_hv_nmos w=36u l=10u ng=4
XMN2B mn2a IBIAS mn2b VSSA sg13_hv_nmos w=36u l=10u ng=4
XMN2C mn2b IBIAS mn2c VSSA sg13_hv_nmos w=36u l=10u ng=4
XMN2D mn2c IBIAS mn2d VSSA sg13_hv_nmos w=36u l=10u ng=4
XMN2E mn2d IBIAS mn2e VSSA sg13_hv_nmos w=36u l=10u ng=4
XMN2F mn2e IBIAS VSSA VSSA sg13_hv_nmos w=36u l=10u ng=4

* OTA and buffer bias sinks, 5 uA each
XMN3A IBOTA IBIAS mn3a VSSA sg13_hv_nmos w=18u l=10u ng=2
XMN3B mn3a IBIAS mn3b VSSA sg13_hv_nmos w=18u l=10u ng=2
XMN3C mn3b IBIAS mn3c VSSA sg13_hv_nmos w=18u l=10u ng=2
XMN3D mn3c IBIAS mn3d VSSA sg13_hv_nmos w=18u l=10u ng=2
XMN3E mn3d IBIAS mn3e VSSA sg13_hv_nmos w=18u l=10u ng=2
XMN3F mn3e IBIAS VSSA VSSA sg13_hv_nmos w=18u l=10u ng=2
XMN4A IBBUF IBIAS mn4a VSSA sg13_hv_nmos w=18u l=10u ng=2
XMN4B mn4a IBIAS mn4b VSSA sg13_hv_nmos w=18u l=10u ng=2
XMN4C mn4b IBIAS mn4c VSSA sg13_hv_nmos w=18u l=10u ng=2
XMN4D mn4c IBIAS mn4d VSSA sg13_hv_nmos w=18u l=10u ng=2
XMN4E mn4d IBIAS mn4e VSSA sg13_hv_nmos w=18u l=10u ng=2
XMN4F mn4e IBIAS VSSA VSSA sg13_hv_nmos w=18u l=10u ng=2

* PMOS mirror diode, 10 uA, eight 40u x 10u in series
XMP1A mp1a pgate VDDA VDDA sg13_hv_pmos w=40u l=10u ng=4
XMP1B mp1b pgate mp1a VDDA sg13_hv_pmos w=40u l=10u ng=4
XMP1C mp1c pgate mp1b VDDA sg13_hv_pmos w=40u l=10u ng=4
XMP1D mp1d pgate mp1c VDDA sg13_hv_pmos w=40u l=10u ng=4
XMP1E mp1e pgate mp1d VDDA sg13_hv_pmos w=40u l=10u ng=4
XMP1F mp1f pgate mp1e VDDA sg13_hv_pmos w=40u l=10u ng=4
XMP1G mp1g pgate mp1f VDDA sg13_hv_pmos w=40u l=10u ng=4
XMP1H pgate pgate mp1g VDDA sg13_hv_pmos w=40u l=10u ng=4

* reference feed, 2.54 uA (width ratio 0.254)
XMP2A mp2a pgate VDDA VDDA sg13_hv_pmos w=10.16u l=10u
XMP2B mp2b pgate mp2a VDDA sg13_hv_pmos w=10.16u l=10u
XMP2C mp2c pgate mp2b VDDA sg13_hv_pmos w=10.16u l=10u
XMP2D mp2d pgate mp2c VDDA sg13_hv_pmos w=10.16u l=10u
XMP2E mp2e pgate mp2d VDDA sg13_hv_pmos w=10.16u l=10u
XMP2F mp2f pgate mp2e VDDA sg13_hv_pmos w=10.16u l=10u
XMP2G mp2g pgate mp2f VDDA sg13_hv_pmos w=10.16u l=10u
XMP2H VBN pgate mp2g VDDA sg13_hv_pmos w=10.16u l=10u

* reference diode: 254 units at unit density, one 0.6 um finger per unit
XMRA VBN VBN mra VSSA sg13_hv_nmos w=152.4u l=10u ng=254
XMRB mra VBN mrb VSSA sg13_hv_nmos w=152.4u l=10u ng=254
XMRC mrb VBN mrc VSSA sg13_hv_nmos w=152.4u l=10u ng=254
XMRD mrc VBN VSSA VSSA sg13_hv_nmos w=152.4u l=10u ng=254

* cascode level feed, 2.54 uA
XMP3A mp3a pgate VDDA VDDA sg13_hv_pmos w=10.16u l=10u
XMP3B mp3b pgate mp3a VDDA sg13_hv_pmos w=10.16u l=10u
XMP3C mp3c pgate mp3b VDDA sg13_hv_pmos w=10.16u l=10u
XMP3D mp3d pgate mp3c VDDA sg13_hv_pmos w=10.16u l=10u
XMP3E mp3e pgate mp3d VDDA sg13_hv_pmos w=10.16u l=10u
XMP3F mp3f pgate mp3e VDDA sg13_hv_pmos w=10.16u l=10u
XMP3G mp3g pgate mp3f VDDA sg13_hv_pmos w=10.16u l=10u
XMP3H VCAS pgate mp3g VDDA sg13_hv_pmos w=10.16u l=10u

* cascode level, about 0.45 V above the cascode VGS at 10 nA
XMC VCAS VCAS VSSA VSSA sg13_hv_nmos w=4u l=10u

* VCAS decoupling, 10 pF
* Switching four segments on shares VCAS with 64 cascode gates and their
* lines, which pulled VCAS from 0.95 V to 18 mV with no capacitor. 10 pF holds
* the dip near 28 mV, and the 2.54 uA feed charges it in about 4 us at start-up.
XCcas VCAS VSSA cap_cmim w=81.6u l=81.6u

.ends bias
