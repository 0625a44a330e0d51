ENKOR bank crosstalk into one column from seven railed neighbours
.include ../ip/enkor_bank.spice
.include bank_code.spice
.include pixel.spice

* The logic supply's node is not named vddd, because ngspice renames an
* instance line's node from the 100th on that shares a parameter's name.

* Power-up: logic supply first, then VDDA, VREF and IBIAS together by 6 us.
* VDDA takes no source resistance of its own, since the bank holds the
* rail's resistance, and with 1 Ohm the time step stopped at slow_cold as RST
* rose with the neighbours at the upper rail. With IBIAS held at zero while
* VDDA ramped, the time step stopped at 2.9 us at tt on the input diode's
* node, which only the 10 MOhm shunt then defines.
Vvddd vdd_logic 0 PWL(0 0 2u {vddd})
Vvdda vdda 0 PWL(0 0 2u 0 6u {vdd})
Vvssa vssa 0 0
Ibias 0 ibias PWL(0 0 2u 0 6u 10u)
Rbias_shunt ibias 0 10Meg
Vref vref_source 0 PWL(0 0 2u 0 6u 1.5)
Rref vref_source vref 1k

* Filter bypass closed until 61 us after IBIAS is up. The line is then within
* about 0.2 mV of its diode at every corner (an estimate from the DAC path's
* start-up), and with the filter's 5 ms it drifts by an estimated 0.006 nA of
* DAC current or less through the three lines. Opened 40 us after IBIAS, the
* line was still 2.3 mV from its diode at tt and drifted by 0.07 nA from the
* first line to a fourth.
Vsettle settle_source 0 PWL(0 0 2u {vddd} 67u {vddd} 67.05u 0)
Rsettle settle_source bias_settle 1k

* Reset until 70 us, then three lines of 35 us with 10 us resets between
Vrst rst_source 0 PWL(0 0 2u {vddd} 70u {vddd} 70.05u 0 105u 0 105.05u {vddd} 115u {vddd} 115.05u 0
+ 150u 0 150.05u {vddd} 160u {vddd} 160.05u 0)
Rrst rst_source rst 1k
Vclk clk_source 0 0
Rclk clk_source cmp_clk 1k
Vg g_source 0 0
Rg g_source g 1k

* Code 64 and H in the victim, near its 0.635 uA pedestal, and 120 with H
* in the neighbours, near their 1.2 uA pedestals, until they step to 0 for
* the third line, in the reset before it and after their pedestals are back.
* Stepped while the pedestals returned, the time step stopped at tt.
Vh h_source 0 PWL(0 0 2u {vddd})
Rh h_source h 1k
Xcode0 t6_0 t5_0 t4_0 t3_0 t2_0 t1_0 t0_0 b3_0 b2_0 b1_0 b0_0 code_step c0=120 c1=120 c2=0 c3=0 t1=140u t2=153u t3=220u
Xcode1 t6_1 t5_1 t4_1 t3_1 t2_1 t1_1 t0_1 b3_1 b2_1 b1_1 b0_1 code_step c0=120 c1=120 c2=0 c3=0 t1=140u t2=153u t3=220u
Xcode2 t6_2 t5_2 t4_2 t3_2 t2_2 t1_2 t0_2 b3_2 b2_2 b1_2 b0_2 code_step c0=120 c1=120 c2=0 c3=0 t1=140u t2=153u t3=220u
Xcode3 t6_3 t5_3 t4_3 t3_3 t2_3 t1_3 t0_3 b3_3 b2_3 b1_3 b0_3 code_step c0=120 c1=120 c2=0 c3=0 t1=140u t2=153u t3=220u
Xcode4 t6_4 t5_4 t4_4 t3_4 t2_4 t1_4 t0_4 b3_4 b2_4 b1_4 b0_4 code_step c0=120 c1=120 c2=0 c3=0 t1=140u t2=153u t3=220u
Xcode5 t6_5 t5_5 t4_5 t3_5 t2_5 t1_5 t0_5 b3_5 b2_5 b1_5 b0_5 code_step c0=120 c1=120 c2=0 c3=0 t1=140u t2=153u t3=220u
Xcode6 t6_6 t5_6 t4_6 t3_6 t2_6 t1_6 t0_6 b3_6 b2_6 b1_6 b0_6 code_step c0=120 c1=120 c2=0 c3=0 t1=140u t2=153u t3=220u
Xcode7 t6_7 t5_7 t4_7 t3_7 t2_7 t1_7 t0_7 b3_7 b2_7 b1_7 b0_7 code_step c0=64 c1=64 c2=64 c3=64

* Pixels. Column 7, the farthest from the pads, reads a 1 nA signal through
* all three lines. The neighbours' pedestals are on in the first line, off in
* the second, so their DACs rail INT high within 15 us, and on again in the
* third beside code 0, so their INT rails low. Each change is made during a
* reset.
Vsel_victim sel_victim 0 PWL(0 0 6u 0 7u 1)
Vexpo_victim expo_victim 0 PWL(0 0 6u 0 7u 1)
Vsel sel 0 PWL(0 0 6u 0 7u 1 106u 1 107u 0 151u 0 152u 1)
Vexpo expo 0 0
Xpixel0 col0 sel expo pixel iped=1.2u isig=0
Xpixel1 col1 sel expo pixel iped=1.2u isig=0
Xpixel2 col2 sel expo pixel iped=1.2u isig=0
Xpixel3 col3 sel expo pixel iped=1.2u isig=0
Xpixel4 col4 sel expo pixel iped=1.2u isig=0
Xpixel5 col5 sel expo pixel iped=1.2u isig=0
Xpixel6 col6 sel expo pixel iped=1.2u isig=0
Xpixel7 col7 sel_victim expo_victim pixel iped=0.635u isig=1n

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

.csparam cf_nominal=10p
.option klu

.control
set noaskquit
save v(xbank.xcolumn7.int) v(xbank.xcolumn0.int) v(col0)
tran 0.1u 196u

* Victim's net current from its INT slope over the last 20 us of each line,
* through the nominal 10 pF. The neighbours' INT reaches its rail near the
* window's start (about 3 us into it in the lower-rail line at tt), and their
* COL moves through the window, so the move includes both.
meas tran int_a1 find v(xbank.xcolumn7.int) at=85u
meas tran int_b1 find v(xbank.xcolumn7.int) at=105u
meas tran int_a2 find v(xbank.xcolumn7.int) at=130u
meas tran int_b2 find v(xbank.xcolumn7.int) at=150u
meas tran int_a3 find v(xbank.xcolumn7.int) at=175u
meas tran int_b3 find v(xbank.xcolumn7.int) at=195u
meas tran neighbour_upper_v find v(xbank.xcolumn0.int) at=130u
meas tran neighbour_lower_v find v(xbank.xcolumn0.int) at=175u
let reading_1 = -(int_b1 - int_a1) / 20e-6 * cf_nominal * 1e9
let reading_2 = -(int_b2 - int_a2) / 20e-6 * cf_nominal * 1e9
let reading_3 = -(int_b3 - int_a3) / 20e-6 * cf_nominal * 1e9
echo "reading_quiet_na = $&reading_1"
echo "reading_upper_na = $&reading_2"
echo "reading_lower_na = $&reading_3"
let move_upper_na = abs(reading_2 - reading_1)
let move_lower_na = abs(reading_3 - reading_1)
let crosstalk_na = max(move_upper_na, move_lower_na)
meas tran col_peak_v max v(col0)
echo "move_upper_na = $&move_upper_na"
echo "move_lower_na = $&move_lower_na"
echo "crosstalk_na = $&crosstalk_na"
.endc
.end
