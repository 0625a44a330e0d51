* bias: shared chain and filtered PMOS gate line

* Every device from IBIAS to PGATE is sized for its flicker noise, which reaches
* every column and every unit coherently. In strong inversion that noise falls
* with length alone, so the mirrors are long stacks (gm/Id 3.6 for the NMOS
* pair, 1.5 for the PMOS pair).

.subckt bias IBIAS PGATE SETTLE VDDA VSSA

* input diode, 10 uA, six 36u x 10u in series
XMN1A IBIAS IBIAS mn1a VSSA sg13_hv_nmos w=36u l=10u ng=4
XMN1B mn1a IBIAS mn1b VSSA sg13_hv_nmos w=36u l=10u ng=4
XMN1C mn1b IBIAS mn1c VSSA sg13_hv_nmos w=36u l=10u ng=4
XMN1D mn1c IBIAS mn1d VSSA sg13_hv_nmos w=36u l=10u ng=4
XMN1E mn1d IBIAS mn1e VSSA sg13_hv_nmos w=36u l=10u ng=4
XMN1F mn1e IBIAS VSSA VSSA sg13_hv_nmos w=36u l=10u ng=4

* PMOS mirror feed, 10 uA
XMN2A pdiode IBIAS mn2a VSSA sg13_hv_nmos w=36u l=10u ng=4
XMN2B mn2a IBIAS mn2b VSSA sg13_hv_nmos w=36u l=10u ng=4
XMN2C mn2b IBIAS mn2c VSSA sg13_hv_nmos w=36u l=10u ng=4
XMN2D mn2c IBIAS mn2d VSSA sg13_hv_nmos w=36u l=10u ng=4
XMN2E mn2d IBIAS mn2e VSSA sg13_hv_nmos w=36u l=10u ng=4
XMN2F mn2e IBIAS VSSA VSSA sg13_hv_nmos w=36u l=10u ng=4

* PMOS mirror diode, 10 uA, eight 40u x 10u in series
XMP1A mp1a pdiode VDDA VDDA sg13_hv_pmos w=40u l=10u ng=4
XMP1B mp1b pdiode mp1a VDDA sg13_hv_pmos w=40u l=10u ng=4
XMP1C mp1c pdiode mp1b VDDA sg13_hv_pmos w=40u l=10u ng=4
XMP1D mp1d pdiode mp1c VDDA sg13_hv_pmos w=40u l=10u ng=4
XMP1E mp1e pdiode mp1d VDDA sg13_hv_pmos w=40u l=10u ng=4
XMP1F mp1f pdiode mp1e VDDA sg13_hv_pmos w=40u l=10u ng=4
XMP1G mp1g pdiode mp1f VDDA sg13_hv_pmos w=40u l=10u ng=4
XMP1H pdiode pdiode mp1g VDDA sg13_hv_pmos w=40u l=10u ng=4

* Filter the gate line below the band
* The diode's noise reaches every column alike, so it is cut before the feeds.
* About 100 MOhm and 100 pF put the corner at 16 Hz (10 Hz at ss and 0 C,
* 20 Hz at ff and 70 C). The resistor is ten long PMOS in triode with their
* gates on VSSA. Its own noise in the band falls with a larger capacitor, and
* its leakage at 70 C times its resistance must stay within 52 uV, which
* moves a feed by 0.1 nA at full scale.
XMFA pdiode VSSA mfa VDDA sg13_hv_pmos w=0.3u l=100u ; 10 MOhm at tt
XMFB mfa VSSA mfb VDDA sg13_hv_pmos w=0.3u l=100u
XMFC mfb VSSA mfc VDDA sg13_hv_pmos w=0.3u l=100u
XMFD mfc VSSA mfd VDDA sg13_hv_pmos w=0.3u l=100u
XMFE mfd VSSA mfe VDDA sg13_hv_pmos w=0.3u l=100u
XMFF mfe VSSA mff VDDA sg13_hv_pmos w=0.3u l=100u
XMFG mff VSSA mfg VDDA sg13_hv_pmos w=0.3u l=100u
XMFH mfg VSSA mfh VDDA sg13_hv_pmos w=0.3u l=100u
XMFI mfh VSSA mfi VDDA sg13_hv_pmos w=0.3u l=100u
XMFJ mfi VSSA PGATE VDDA sg13_hv_pmos w=0.3u l=100u
XMCF VDDA PGATE VDDA VDDA sg13_hv_pmos w=2300u l=10u ng=230 ; 100 pF to VDDA, so VSG holds on a supply step

* Bypass the filter while SETTLE is high
* A PMOS passes the line at VDDA less 1.3 V. At 1u x 0.5u it injects about
* 1 fC into 100 pF when it opens, 0.02 nA at full scale.
XMB pdiode settle_n PGATE VDDA sg13_hv_pmos w=1u l=0.5u
XMBP settle_n SETTLE VDDA VDDA sg13_hv_pmos w=1u l=0.5u
XMBN settle_n SETTLE VSSA VSSA sg13_hv_nmos w=0.5u l=0.5u

.ends bias
