* ENKOR column without the shared bias
.include integrator.spice

.subckt enkor_column COL OUT VREF IFEED IBOTA IBBUF RST CMP_CLK CMP T6 T5 T4 T3 T2 T1 T0 B3 B2 B1 B0 H G VDDA VDDD VSSA

* integrator and output
Xintegrator COL COL VREF INT RSTH GH IBOTA VDDA VSSA integrator
Xbuffer INT OUT IBBUF VDDA VSSA buffer

* pedestal subtraction
* The feed current enters the reference diode, so IFEED is the units' gate line.
Xreference IFEED VCAS VDDA VSSA reference
Xswitch VCAS T6H T5H T4H T3H T2H T1H T0H B3H B2H B1H B0H HH
+ CG_T6 CG_T5 CG_T4 CG_T3 CG_T2 CG_T1 CG_T0 CG_B3 CG_B2 CG_B1 CG_B0 CG_H VDDA VSSA dac_switch
Xdac COL IFEED CG_T6 CG_T5 CG_T4 CG_T3 CG_T2 CG_T1 CG_T0 CG_B3 CG_B2 CG_B1 CG_B0 CG_H VSSA dac_array

* ramp sign
Xcomparator VREF INT CMP_CLKH CMPH VDDA VSSA comparator
Xdown_cmp CMPH CMP VDDD VSSA level_down

* control lines up to VDDA
Xup_rst RST RSTH VDDD VDDA VSSA level_up
Xup_clk CMP_CLK CMP_CLKH VDDD VDDA VSSA level_up
Xup_t6 T6 T6H VDDD VDDA VSSA level_up
Xup_t5 T5 T5H VDDD VDDA VSSA level_up
Xup_t4 T4 T4H VDDD VDDA VSSA level_up
Xup_t3 T3 T3H VDDD VDDA VSSA level_up
Xup_t2 T2 T2H VDDD VDDA VSSA level_up
Xup_t1 T1 T1H VDDD VDDA VSSA level_up
Xup_t0 T0 T0H VDDD VDDA VSSA level_up
Xup_b3 B3 B3H VDDD VDDA VSSA level_up
Xup_b2 B2 B2H VDDD VDDA VSSA level_up
Xup_b1 B1 B1H VDDD VDDA VSSA level_up
Xup_b0 B0 B0H VDDD VDDA VSSA level_up
Xup_h H HH VDDD VDDA VSSA level_up
Xup_g G GH VDDD VDDA VSSA level_up

* VREF decoupling, 5 pF against the 1 kOhm source and comparator kickback
XCref VREF VSSA cap_cmim w=57.7u l=57.7u

* estimated wire loads
* INT, VBN and VCAS, and the array's share of COL, come from the drawn cells'
* extractions. What is left are the runs from COL and OUT to their pads.
Cwire_col COL VSSA 150f
Cwire_out OUT VSSA 100f
.ends enkor_column
