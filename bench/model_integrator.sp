ENKOR integrator parameters for the model
.include channel_bias.spice
.include ../ip/integrator.spice

* supplies, bias and reference as in the channel
Vvdda vdda 0 {vdd}
Vvddd vddd 0 {vddd}
Vvssa vssa 0 0
Ibias 0 ibias dc 10u
Rbias_shunt ibias 0 10Meg
Vref vref_source 0 1.5
Rref vref_source vref 1k
XCref vref vssa cap_cmim w=57.7u l=57.7u
Xbias ibias vbn vcas ibota ibbuf vssa vdda vssa channel_bias

* Column with no pixel leak, so that INT moves only by the drive below. The
* DAC's share of COL is its extracted capacitance, about 2 pF.
Ccolumn line 0 20p
Rcolumn line col 5k
Cdac col 0 2p
Cwire_col col 0 150f

* Drive: none while the release step settles, 100 nA for the ramp, then
* 1 uA each way to push INT into its rails.
Idrive 0 line pwl(0 0 40u 0 40.01u 100n 60u 100n 60.01u 1u 80u 1u 80.01u 0 100u 0 100.01u -1u 125u -1u)

* RST from the logic at VDDD through 1 kOhm and the channel's shifter
Vrst rst_source 0 pwl(0 {vddd} 20u {vddd} 20.005u 0 80u 0 80.005u {vddd} 100u {vddd} 100.005u 0)
Rrst rst_source rst 1k
Xup_rst rst rsth vddd vdda vssa level_up

* integrator, buffer and comparator input as in the channel, high gain
Vghigh ghigh 0 0
Xintegrator col col vref int rsth ghigh ibota vdda vssa integrator
Xbuffer int out ibbuf vdda vssa buffer
Cout out 0 10p
Cwire_int int 0 100f

* A second integrator at low gain takes five times the ramp current, so
* that its ramp spans the same 0.1 V on about 50 pF.
Vglow glow 0 {vdd}
Xbias_low ibias_low vbn_low vcas_low ibota_low ibbuf_low vssa vdda vssa channel_bias
Ibias_low 0 ibias_low dc 10u
Rbias_low ibias_low 0 10Meg
Ccolumn_low line_low 0 20p
Rcolumn_low line_low col_low 5k
Cdac_low col_low 0 2p
Cwire_col_low col_low 0 150f
Idrive_low 0 line_low pwl(0 0 40u 0 40.01u 500n 60u 500n 60.01u 0)
Xintegrator_low col_low col_low vref int_low rsth glow ibota_low vdda vssa integrator
Xbuffer_low int_low out_low ibbuf_low vdda vssa buffer
Cout_low out_low 0 10p
Cwire_int_low int_low 0 100f

.control
set noaskquit
save v(int) v(vref) v(int_low)
tran 20n 125u

* offset and release step, INT against VREF
meas tran int_reset find v(int) at=19u
meas tran ref_level find v(vref) at=19u
meas tran int_released find v(int) at=39u
let v_os_ota = int_reset - ref_level
let v_reset_step = int_released - int_reset

* feedback capacitance from the 100 nA ramp
meas tran ramp_a find v(int) at=45u
meas tran ramp_b find v(int) at=55u
let c_f = 100n * 10u / (ramp_a - ramp_b)
meas tran ramp_low_a find v(int_low) at=45u
meas tran ramp_low_b find v(int_low) at=55u
let c_f_low = 500n * 10u / (ramp_low_a - ramp_low_b)

* rails with 1 uA each way
meas tran v_int_min find v(int) at=79u
meas tran v_int_max find v(int) at=124u

echo "v_os_ota = $&v_os_ota"
echo "v_reset_step = $&v_reset_step"
echo "c_f = $&c_f"
echo "c_f_low = $&c_f_low"
echo "v_int_min = $&v_int_min"
echo "v_int_max = $&v_int_max"
.endc
.end
