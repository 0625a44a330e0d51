* bias_tap: one column's currents from the shared bias

* The currents, not the gate lines, run along the bank, so a drop on VDDA or
* VSSA between the bias and a column moves none of them.

.subckt bias_tap IBIAS PGATE IFEED IBOTA IBBUF VDDA VSSA

* OTA bias sink, 5 uA
XMN3A IBOTA IBIAS mn3a VSSA sg13_hv_nmos w=18u l=10u ng=2
XMN3B mn3a IBIAS mn3b VSSA sg13_hv_nmos w=18u l=10u ng=2
XMN3C mn3b IBIAS mn3c VSSA sg13_hv_nmos w=18u l=10u ng=2
XMN3D mn3c IBIAS mn3d VSSA sg13_hv_nmos w=18u l=10u ng=2
XMN3E mn3d IBIAS mn3e VSSA sg13_hv_nmos w=18u l=10u ng=2
XMN3F mn3e IBIAS VSSA VSSA sg13_hv_nmos w=18u l=10u ng=2

* buffer bias sink, 5 uA
XMN4A IBBUF IBIAS mn4a VSSA sg13_hv_nmos w=18u l=10u ng=2
XMN4B mn4a IBIAS mn4b VSSA sg13_hv_nmos w=18u l=10u ng=2
XMN4C mn4b IBIAS mn4c VSSA sg13_hv_nmos w=18u l=10u ng=2
XMN4D mn4c IBIAS mn4d VSSA sg13_hv_nmos w=18u l=10u ng=2
XMN4E mn4d IBIAS mn4e VSSA sg13_hv_nmos w=18u l=10u ng=2
XMN4F mn4e IBIAS VSSA VSSA sg13_hv_nmos w=18u l=10u ng=2

* reference feed, 2.54 uA (width ratio 0.254 to the PMOS diode)
XMP2A mp2a PGATE VDDA VDDA sg13_hv_pmos w=10.16u l=10u
XMP2B mp2b PGATE mp2a VDDA sg13_hv_pmos w=10.16u l=10u
XMP2C mp2c PGATE mp2b VDDA sg13_hv_pmos w=10.16u l=10u
XMP2D mp2d PGATE mp2c VDDA sg13_hv_pmos w=10.16u l=10u
XMP2E mp2e PGATE mp2d VDDA sg13_hv_pmos w=10.16u l=10u
XMP2F mp2f PGATE mp2e VDDA sg13_hv_pmos w=10.16u l=10u
XMP2G mp2g PGATE mp2f VDDA sg13_hv_pmos w=10.16u l=10u
XMP2H IFEED PGATE mp2g VDDA sg13_hv_pmos w=10.16u l=10u

.ends bias_tap
