* Charge integrator
.include ota.spice
.subckt integrator SUM INN REF INT RSTH GH IB VDDA VSSA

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

* low-gain capacitor CF2, four units of CF's geometry, bottom plates on the INT side
XCF2A CFS CFI cap_cmim w=81.6u l=81.6u
XCF2B CFS CFI cap_cmim w=81.6u l=81.6u
XCF2C CFS CFI cap_cmim w=81.6u l=81.6u
XCF2D CFS CFI cap_cmim w=81.6u l=81.6u

* CF2 plate switches, closed while GH is high
* Both in series with 40 pF put a pole at 5.7 MHz or more, seven times the
* low-gain loop's crossover. G changes only while RST shorts SUM and INT, so
* their injection returns through the reset loop. Off, each sees about 0 V and
* leaks 0.05 pA at 70 C.
XMGS SUM GH CFS VSSA sg13_hv_nmos w=20u l=0.5u ; 0.32 kOhm at VREF, ss, 3.0 V, 0 C
XMGN CFI GH INT VSSA sg13_hv_nmos w=20u l=0.5u ; passes INT below VREF
XMGP CFI GB INT VDDA sg13_hv_pmos w=40u l=0.5u ; above VREF, where the NMOS fades; pair 0.39 kOhm at most, ss

* Hold both plates at VREF in high gain, so CF2 holds no charge and loads
* neither SUM nor INT. Each hold switch only keeps a static plate, so it is small.
XMHS CFS GB REF VSSA sg13_hv_nmos w=1u l=0.5u
XMHI CFI GB REF VSSA sg13_hv_nmos w=1u l=0.5u

* gate complement for the PMOS and the hold switches
XMGBP GB GH VDDA VDDA sg13_hv_pmos w=2u l=0.5u ; twice the NMOS for even edges
XMGBN GB GH VSSA VSSA sg13_hv_nmos w=1u l=0.5u ; drives the 40u PMOS gate and two 1u hold gates, static within a line

.ends integrator
