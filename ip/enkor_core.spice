* ENKOR analog channel
.include enkor_column.spice

.subckt enkor_core COL OUT VREF IBIAS RST CMP_CLK CMP T6 T5 T4 T3 T2 T1 T0 B3 B2 B1 B0 H G BIAS_SETTLE VDDA VDDD VSSA

* one column
Xcolumn COL OUT VREF IFEED IBOTA IBBUF RST CMP_CLK CMP T6 T5 T4 T3 T2 T1 T0 B3 B2 B1 B0 H G VDDA VDDD VSSA enkor_column

* its bias
Xbias IBIAS PGATE SETTLEH VDDA VSSA bias
Xtap IBIAS PGATE IFEED IBOTA IBBUF VDDA VSSA bias_tap
Xup_settle BIAS_SETTLE SETTLEH VDDD VDDA VSSA level_up
.ends enkor_core
