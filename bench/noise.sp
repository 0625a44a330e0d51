ENKOR input noise at full scale
.include ../ip/enkor_core.spice
.include pixel.spice

* Pedestal near the DAC current at code 127 with H on. The signal gain is set
* to 1 A/V, so that an ac volt on EXPO is an ac amp of pixel current and the
* input-referred noise reads in amps.
.param iped=1.275u

* supplies and bias
Vvdda vdda 0 {vdd}
Vvddd vddd 0 {vddd}
Vvssa vssa 0 0
Ibias 0 ibias 10u
Rbias_shunt ibias 0 10Meg
Vref vref_source 0 1.5
Rref vref_source vref 1k

* code 127 and H from the logic supply, integrating
Vcode code_source 0 {vddd}
Rt6 code_source t6 1k
Rt5 code_source t5 1k
Rt4 code_source t4 1k
Rt3 code_source t3 1k
Rt2 code_source t2 1k
Rt1 code_source t1 1k
Rt0 code_source t0 1k
Rb3 code_source b3 1k
Rb2 code_source b2 1k
Rb1 code_source b1 1k
Rb0 code_source b0 1k
Rh code_source h 1k
Vrst rst_source 0 0
Rrst rst_source rst 1k
Vclk clk_source 0 0
Rclk clk_source cmp_clk 1k

* gain select, high gain first
Vg g_source 0 0
Rg g_source g 1k

* filter bypass open, as after calibration
Vsettle settle_source 0 0
Rsettle settle_source bias_settle 1k
.csparam g_high={vddd}

* pixel: pedestal on, signal path as the noise input
Xpixel col sel expo pixel iped={iped} isig=1
Vsel sel 0 1
Vexpo expo 0 dc 0 ac 1

Xcore col out vref ibias rst cmp_clk cmp t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0 h g bias_settle vdda vddd vssa enkor_core
Cout out 0 10p
Ccmp cmp 0 20f

* Hold the operating point with a 1 GH inductor from INT to COL. With the
* 10 pF feedback capacitor it resonates near 1.6 Hz, so it is open in the band.
Lhold xcore.xcolumn.int col 1G

* Skip the direct Newton attempt on the operating point. It stalls for
* minutes on the weakly biased stack nodes of the array, while gmin stepping
* converges in seconds.
.option noopiter

.control
set noaskquit
noise v(out) Vexpo dec 20 50 2.5k 1

* total input noise in the band
setplot noise2
let inoise_na = inoise_total * 1e9
echo "inoise_na = $&inoise_na"

* write per-device input noise for the group shares
print all > noise_devices.txt

* Write the input noise density for the datasheet. The shorter number format
* comes after the device list, which keeps its full precision.
setplot noise1
set wr_singlescale
set wr_vecnames
set numdgt=6
wrdata noise_density.txt inoise_spectrum onoise_spectrum

* Repeat at low gain. The 1 GH inductor resonates with 50 pF near 0.7 Hz.
alter vg dc = $&g_high
noise v(out) Vexpo dec 20 50 2.5k 1
setplot noise4
let inoise_low_na = inoise_total * 1e9
echo "inoise_low_na = $&inoise_low_na"
setplot noise3
wrdata noise_density_low.txt inoise_spectrum onoise_spectrum
.endc
.end
