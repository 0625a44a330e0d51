* DAC code held on the lines
* Each line is at VDDD or 0 through 1 kOhm, thermometer over binary, from the
* parameters code and half, which the including deck sets.

Vt6 t6_source 0 {floor(code/16) > 6 ? vddd : 0}
Vt5 t5_source 0 {floor(code/16) > 5 ? vddd : 0}
Vt4 t4_source 0 {floor(code/16) > 4 ? vddd : 0}
Vt3 t3_source 0 {floor(code/16) > 3 ? vddd : 0}
Vt2 t2_source 0 {floor(code/16) > 2 ? vddd : 0}
Vt1 t1_source 0 {floor(code/16) > 1 ? vddd : 0}
Vt0 t0_source 0 {floor(code/16) > 0 ? vddd : 0}
Vb3 b3_source 0 {floor(code/8) - 2*floor(code/16) > 0 ? vddd : 0}
Vb2 b2_source 0 {floor(code/4) - 2*floor(code/8) > 0 ? vddd : 0}
Vb1 b1_source 0 {floor(code/2) - 2*floor(code/4) > 0 ? vddd : 0}
Vb0 b0_source 0 {code - 2*floor(code/2) > 0 ? vddd : 0}
Vh h_source 0 {half > 0 ? vddd : 0}
Rt6 t6_source t6 1k
Rt5 t5_source t5 1k
Rt4 t4_source t4 1k
Rt3 t3_source t3 1k
Rt2 t2_source t2 1k
Rt1 t1_source t1 1k
Rt0 t0_source t0 1k
Rb3 b3_source b3 1k
Rb2 b2_source b2 1k
Rb1 b1_source b1 1k
Rb0 b0_source b0 1k
Rh h_source h 1k
