* VDDA to VDDD level shifter

.subckt level_down A Y VDDD VSSA

* Thick-oxide input inverter on VDDD
XMip ab A VDDD VDDD sg13_hv_pmos w=2u l=0.45u $ VSG only 1.08 V at ss
XMin ab A VSSA VSSA sg13_hv_nmos w=1u l=0.45u $ half the PMOS, which is the weak side

* Restore polarity
XMop Y ab VDDD VDDD sg13_lv_pmos w=2u l=0.13u $ lv logic inverter, drives the logic input
XMon Y ab VSSA VSSA sg13_lv_nmos w=1u l=0.13u $ half the PMOS for even edges

.ends level_down
