* Charge integrator
.subckt integrator SUM INN REF INT RSTH IB VDDA VSSA

* INN is the amplifier's inverting gate, joined to SUM by the parent. A
* separate port lets the loop be broken there with the feedback still in place.
XA REF INN INT IB VDDA VSSA ota

* feedback capacitor, bottom plate on INT
XCF SUM INT cap_cmim w=81.6u l=81.6u ; 10.0 pF at typical

* reset switch
XMS INT RSTH SUM VSSA sg13_hv_nmos w=7u l=0.5u ; 0.86 kOhm at ss, 3.0 V, 0 C

* Cancel the injection into SUM with a half-width dummy driven from the
* inverted gate, because only the charge on the SUM side reaches INT.
XMD SUM RSTB SUM VSSA sg13_hv_nmos w=3.5u l=0.5u
XMIP RSTB RSTH VDDA VDDA sg13_hv_pmos w=2u l=0.5u ; loads RSTH lightly, twice the NMOS for even edges
XMIN RSTB RSTH VSSA VSSA sg13_hv_nmos w=1u l=0.5u ; drives only the 3.5u dummy gate

.ends integrator
