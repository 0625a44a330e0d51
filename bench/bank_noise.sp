ENKOR bank input noise of column 7 at full scale
.include ../ip/enkor_bank.spice
.include bank_code.spice
.include pixel.spice

* Pedestal near the DAC current at code 127 with H on. The signal gain is
* 1 A/V, so an ac volt on EXPO7 is an ac amp of pixel current and the
* input-referred noise reads in amps.
.param iped=1.275u

* Supplies and bias. The logic supply node is not called vddd, because
* ngspice renames an X-line node from the 100th on that matches a parameter
* to {vddd}, which leaves the bank's VDDD floating.
Vvdda vdda 0 {vdd}
Vvddd vdd_logic 0 {vddd}
Vvssa vssa 0 0
Ibias 0 ibias 10u
Rbias_shunt ibias 0 10Meg
Vref vref_source 0 1.5
Rref vref_source vref 1k

* filter bypass open, as after calibration
Vsettle settle_source 0 0
Rsettle settle_source bias_settle 1k

* RST low, high gain, H on, comparator idle
Vrst rst_source 0 0
Rrst rst_source rst 1k
Vclk clk_source 0 0
Rclk clk_source cmp_clk 1k
Vh h_source 0 {vddd}
Rh h_source h 1k
Vg g_source 0 0
Rg g_source g 1k

* every column at full scale
Xcode0 t6_0 t5_0 t4_0 t3_0 t2_0 t1_0 t0_0 b3_0 b2_0 b1_0 b0_0 code_step c0=127 c1=127 c2=127 c3=127
Xcode1 t6_1 t5_1 t4_1 t3_1 t2_1 t1_1 t0_1 b3_1 b2_1 b1_1 b0_1 code_step c0=127 c1=127 c2=127 c3=127
Xcode2 t6_2 t5_2 t4_2 t3_2 t2_2 t1_2 t0_2 b3_2 b2_2 b1_2 b0_2 code_step c0=127 c1=127 c2=127 c3=127
Xcode3 t6_3 t5_3 t4_3 t3_3 t2_3 t1_3 t0_3 b3_3 b2_3 b1_3 b0_3 code_step c0=127 c1=127 c2=127 c3=127
Xcode4 t6_4 t5_4 t4_4 t3_4 t2_4 t1_4 t0_4 b3_4 b2_4 b1_4 b0_4 code_step c0=127 c1=127 c2=127 c3=127
Xcode5 t6_5 t5_5 t4_5 t3_5 t2_5 t1_5 t0_5 b3_5 b2_5 b1_5 b0_5 code_step c0=127 c1=127 c2=127 c3=127
Xcode6 t6_6 t5_6 t4_6 t3_6 t2_6 t1_6 t0_6 b3_6 b2_6 b1_6 b0_6 code_step c0=127 c1=127 c2=127 c3=127
Xcode7 t6_7 t5_7 t4_7 t3_7 t2_7 t1_7 t0_7 b3_7 b2_7 b1_7 b0_7 code_step c0=127 c1=127 c2=127 c3=127

* Pixels with the pedestal on. Only column 7, the farthest from the pads,
* takes the noise input.
Vsel sel 0 1
Vexpo0 expo0 0 0
Vexpo1 expo1 0 0
Vexpo2 expo2 0 0
Vexpo3 expo3 0 0
Vexpo4 expo4 0 0
Vexpo5 expo5 0 0
Vexpo6 expo6 0 0
Vexpo7 expo7 0 dc 0 ac 1
Xpixel0 col0 sel expo0 pixel iped={iped} isig=1
Xpixel1 col1 sel expo1 pixel iped={iped} isig=1
Xpixel2 col2 sel expo2 pixel iped={iped} isig=1
Xpixel3 col3 sel expo3 pixel iped={iped} isig=1
Xpixel4 col4 sel expo4 pixel iped={iped} isig=1
Xpixel5 col5 sel expo5 pixel iped={iped} isig=1
Xpixel6 col6 sel expo6 pixel iped={iped} isig=1
Xpixel7 col7 sel expo7 pixel iped={iped} isig=1

Xbank col0 col1 col2 col3 col4 col5 col6 col7 out0 out1 out2 out3 out4 out5 out6 out7 vref ibias rst
+ cmp_clk cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6 cmp7 t6_0 t5_0 t4_0 t3_0 t2_0 t1_0 t0_0 b3_0 b2_0 b1_0
+ b0_0 t6_1 t5_1 t4_1 t3_1 t2_1 t1_1 t0_1 b3_1 b2_1 b1_1 b0_1 t6_2 t5_2 t4_2 t3_2 t2_2 t1_2 t0_2
+ b3_2 b2_2 b1_2 b0_2 t6_3 t5_3 t4_3 t3_3 t2_3 t1_3 t0_3 b3_3 b2_3 b1_3 b0_3 t6_4 t5_4 t4_4 t3_4
+ t2_4 t1_4 t0_4 b3_4 b2_4 b1_4 b0_4 t6_5 t5_5 t4_5 t3_5 t2_5 t1_5 t0_5 b3_5 b2_5 b1_5 b0_5 t6_6
+ t5_6 t4_6 t3_6 t2_6 t1_6 t0_6 b3_6 b2_6 b1_6 b0_6 t6_7 t5_7 t4_7 t3_7 t2_7 t1_7 t0_7 b3_7 b2_7
+ b1_7 b0_7 h g bias_settle vdda vdd_logic vssa enkor_bank

* comparator and output loads
Ccmp0 cmp0 0 20f
Ccmp1 cmp1 0 20f
Ccmp2 cmp2 0 20f
Ccmp3 cmp3 0 20f
Ccmp4 cmp4 0 20f
Ccmp5 cmp5 0 20f
Ccmp6 cmp6 0 20f
Ccmp7 cmp7 0 20f
Cout0 out0 0 10p
Cout1 out1 0 10p
Cout2 out2 0 10p
Cout3 out3 0 10p
Cout4 out4 0 10p
Cout5 out5 0 10p
Cout6 out6 0 10p
Cout7 out7 0 10p

* Hold each column's operating point with a 1 GH inductor from INT to COL.
* With the 10 pF feedback capacitor it resonates near 1.6 Hz, so it is open
* in the band.
Lhold0 xbank.xcolumn0.int col0 1G
Lhold1 xbank.xcolumn1.int col1 1G
Lhold2 xbank.xcolumn2.int col2 1G
Lhold3 xbank.xcolumn3.int col3 1G
Lhold4 xbank.xcolumn4.int col4 1G
Lhold5 xbank.xcolumn5.int col5 1G
Lhold6 xbank.xcolumn6.int col6 1G
Lhold7 xbank.xcolumn7.int col7 1G

* Skip the direct Newton attempt on the operating point, which stalls on the
* arrays' stack nodes. KLU stays off because it breaks .noise.
.option noopiter

.control
set noaskquit
noise v(out7) Vexpo7 dec 20 50 2.5k 1

* total input noise of column 7 in the band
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

* Write every device's spectrum, from which the post script draws the
* density of the common, own and neighbours' parts
set filetype=ascii
write noise_spectra.raw
.endc
.end
