* VDDD to VDDA level shifter

.subckt level_up A Y VDDD VDDA VSSA

* Complement on VDDD
XMip ab A VDDD VDDD sg13_lv_pmos w=1u l=0.13u $ lv logic inverter, twice the NMOS for even edges
XMin ab A VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u $ drives one 4u pull-down gate

* Cross-coupled pull-ups
XMpl x xb VDDA VDDA sg13_hv_pmos w=0.5u l=2u $ 20 uA at 3.6 V, sf, 0 C
XMpr xb x VDDA VDDA sg13_hv_pmos w=0.5u l=2u $ 20 uA at 3.6 V, sf, 0 C

* Pull-downs from 1.08 V gates
XMnl x A VSSA VSSA sg13_hv_nmos w=4u l=0.45u ng=2 $ 100 uA at ss, 70 C, five times the pull-up
XMnr xb ab VSSA VSSA sg13_hv_nmos w=4u l=0.45u ng=2 $ 100 uA at ss, 70 C, five times the pull-up

* Output driver
XMop Y x VDDA VDDA sg13_hv_pmos w=8u l=0.45u ng=2 $ 3 pF in under 20 ns at 3.0 V
XMon Y x VSSA VSSA sg13_hv_nmos w=4u l=0.45u ng=2 $ 3 pF in under 20 ns at 3.0 V

.ends level_up
