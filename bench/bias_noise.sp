ENKOR shared bias chain noise at a DAC at full scale
.include ../ip/bias.spice
.include ../ip/bias_tap.spice
.include ../ip/reference.spice

* supplies and the bank's reference current, as in the bank bench
Vvdda vdda 0 {vdd}
Vvssa vssa 0 0
Ibias 0 ibias 10u
Rbias_shunt ibias 0 10Meg

* filter bypass open, as after calibration
Vsettle settle 0 0

* One column's tap and reference. The amplifier and buffer sinks end in
* sources near the diode levels of the pins they feed.
Xbias ibias pgate settle vdda vssa bias
Xtap ibias pgate vbn ibota ibbuf vdda vssa bias_tap
Xreference vbn vcas vdda vssa reference
Vibota ibota 0 {vdd-1.2}
Vibbuf ibbuf 0 {vdd-1.2}

* Stand-in for the DAC at code 127: 127 unit fingers of the diode's
* geometry under VBN, drain at VREF through a sense source. The current
* noise is read as the voltage of a 1 V/A transresistance, and an ac amp
* into the drain refers it to the DAC current.
XSA dac vbn sa vssa sg13_hv_nmos w=76.2u l=10u ng=127
XSB sa vbn sb vssa sg13_hv_nmos w=76.2u l=10u ng=127
XSC sb vbn sc vssa sg13_hv_nmos w=76.2u l=10u ng=127
XSD sc vbn vssa vssa sg13_hv_nmos w=76.2u l=10u ng=127
Vsense col dac 0
Vcol col 0 1.5
Hsense out 0 Vsense 1
Iinj 0 dac dc 0 ac 1

* Skip the direct Newton attempt on the operating point, as the bank bench
* does. KLU stays off because it breaks .noise.
.option noopiter

.control
set noaskquit
op
let idac_na = -i(vsense) * 1e9
echo "idac_na = $&idac_na"
noise v(out) Iinj dec 20 50 2.5k 1

* DAC current noise in the band, all sources
setplot noise2
let total_na = inoise_total * 1e9
echo "dac_noise_na = $&total_na"

* per-device noise for the shares
print all > bias_noise_devices.txt
.endc
.end
