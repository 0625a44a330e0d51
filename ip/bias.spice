* bias: shared chain and filtered PMOS gate line

* Every device from IBIAS to PGATE is sized for its flicker noise, which reaches
* every column and every unit coherently. In strong inversion that noise falls
* with length alone, so the mirrors are long stacks. The PMOS stacks' gm/Id is
* 0.38 /V at tt, so a feed moves by 0.038 % for each mV on PGATE.

.subckt bias IBIAS PGATE SETTLE VDDA VSSA

* input diode, 10 uA, six 36u x 10u in series
XMN1A IBIAS IBIAS mn1a VSSA sg13_hv_nmos w=36u l=10u ng=4
XMN1B mn1a IBIAS mn1b VSSA sg13_hv_nmos w=36u l=10u ng=4
XMN1C mn1b IBIAS mn1c VSSA sg13_hv_nmos w=36u l=10u ng=4
XMN1D mn1c IBIAS mn1d VSSA sg13_hv_nmos w=36u l=10u ng=4
XMN1E mn1d IBIAS mn1e VSSA sg13_hv_nmos w=36u l=10u ng=4
XMN1F mn1e IBIAS VSSA VSSA sg13_hv_nmos w=36u l=10u ng=4

* PMOS mirror feed, 20 uA
* Twice the input current doubles the diode's gm, which charges the filter
* capacitor through the bypass at start-up.
XMN2A pdiode IBIAS mn2a VSSA sg13_hv_nmos w=72u l=10u ng=8
XMN2B mn2a IBIAS mn2b VSSA sg13_hv_nmos w=72u l=10u ng=8
XMN2C mn2b IBIAS mn2c VSSA sg13_hv_nmos w=72u l=10u ng=8
XMN2D mn2c IBIAS mn2d VSSA sg13_hv_nmos w=72u l=10u ng=8
XMN2E mn2d IBIAS mn2e VSSA sg13_hv_nmos w=72u l=10u ng=8
XMN2F mn2e IBIAS VSSA VSSA sg13_hv_nmos w=72u l=10u ng=8

* PMOS mirror diode, 20 uA, eight 80u x 10u in series
XMP1A mp1a pdiode VDDA VDDA sg13_hv_pmos w=80u l=10u ng=8
XMP1B mp1b pdiode mp1a VDDA sg13_hv_pmos w=80u l=10u ng=8
XMP1C mp1c pdiode mp1b VDDA sg13_hv_pmos w=80u l=10u ng=8
XMP1D mp1d pdiode mp1c VDDA sg13_hv_pmos w=80u l=10u ng=8
XMP1E mp1e pdiode mp1d VDDA sg13_hv_pmos w=80u l=10u ng=8
XMP1F mp1f pdiode mp1e VDDA sg13_hv_pmos w=80u l=10u ng=8
XMP1G mp1g pdiode mp1f VDDA sg13_hv_pmos w=80u l=10u ng=8
XMP1H pdiode pdiode mp1g VDDA sg13_hv_pmos w=80u l=10u ng=8

* Filter the gate line below the band
* The diode's noise reaches every column alike, so it is cut before the feeds.
* About 48 MOhm and 100 pF put the corner near 33 Hz. The resistor is six
* long NMOS in triode with their gates on VDDA, so it follows the diode's VSG,
* and at the narrowest width, because their channel capacitance charges
* through the resistor itself and a wider stack left a 0.3 mV tail on the line
* 100 us into start-up. A PMOS stack with its gates on VSSA stopped the time
* step while VDDA ramped at power-up, and so did 24 shorter NMOS while IBIAS
* stepped on. The resistor's own noise in the band falls as the product of
* resistance and squared capacitance grows, and here it moves a column by
* about 0.0065 nA rms, most of the bank's common noise. Its leakage at 70 C
* times its resistance must stay within 0.2 mV, which moves a feed by 0.1 nA
* at full scale.
XMFA pdiode VDDA mfa VSSA sg13_hv_nmos w=0.15u l=200u ; 8 MOhm at tt with VGS 1.9 V
XMFB mfa VDDA mfb VSSA sg13_hv_nmos w=0.15u l=200u
XMFC mfb VDDA mfc VSSA sg13_hv_nmos w=0.15u l=200u
XMFD mfc VDDA mfd VSSA sg13_hv_nmos w=0.15u l=200u
XMFE mfd VDDA mfe VSSA sg13_hv_nmos w=0.15u l=200u
XMFF mfe VDDA PGATE VSSA sg13_hv_nmos w=0.15u l=200u
XMCF VDDA PGATE VDDA VDDA sg13_hv_pmos w=2300u l=10u ng=230 ; 100 pF to VDDA, so VSG holds on a supply step

* Bypass the filter while SETTLE is high
* The line sits 1.9 V below VDDA, where a PMOS alone is held near cut-off by
* its body effect and left 0.6 mV across the filter at the end of the
* start-up wait, so an NMOS beside it carries the line. Each is 1u x 0.5u and
* injects about 1 fC into 100 pF when it opens, under 0.01 nA at full scale,
* and their charges are of opposite sign.
XMBN pdiode SETTLE PGATE VSSA sg13_hv_nmos w=1u l=0.5u
XMBP pdiode settle_n PGATE VDDA sg13_hv_pmos w=1u l=0.5u
XMIP settle_n SETTLE VDDA VDDA sg13_hv_pmos w=1u l=0.5u
XMIN settle_n SETTLE VSSA VSSA sg13_hv_nmos w=0.5u l=0.5u

.ends bias
