* Code lines of one bank column
* Each line is at VDDD or 0 through 1 kOhm, thermometer over binary. The
* column holds code c0, then steps to c1, c2 and c3 at t1, t2 and t3.
.subckt code_step T6 T5 T4 T3 T2 T1 T0 B3 B2 B1 B0 params: c0=0 c1=0 c2=0 c3=0 t1=1 t2=2 t3=3
Vt6 t6 0 PWL(0 {floor(c0/16) > 6 ? vddd : 0} {t1} {floor(c0/16) > 6 ? vddd : 0} {t1+50n} {floor(c1/16) > 6 ? vddd : 0}
+ {t2} {floor(c1/16) > 6 ? vddd : 0} {t2+50n} {floor(c2/16) > 6 ? vddd : 0}
+ {t3} {floor(c2/16) > 6 ? vddd : 0} {t3+50n} {floor(c3/16) > 6 ? vddd : 0})
Vt5 t5 0 PWL(0 {floor(c0/16) > 5 ? vddd : 0} {t1} {floor(c0/16) > 5 ? vddd : 0} {t1+50n} {floor(c1/16) > 5 ? vddd : 0}
+ {t2} {floor(c1/16) > 5 ? vddd : 0} {t2+50n} {floor(c2/16) > 5 ? vddd : 0}
+ {t3} {floor(c2/16) > 5 ? vddd : 0} {t3+50n} {floor(c3/16) > 5 ? vddd : 0})
Vt4 t4 0 PWL(0 {floor(c0/16) > 4 ? vddd : 0} {t1} {floor(c0/16) > 4 ? vddd : 0} {t1+50n} {floor(c1/16) > 4 ? vddd : 0}
+ {t2} {floor(c1/16) > 4 ? vddd : 0} {t2+50n} {floor(c2/16) > 4 ? vddd : 0}
+ {t3} {floor(c2/16) > 4 ? vddd : 0} {t3+50n} {floor(c3/16) > 4 ? vddd : 0})
Vt3 t3 0 PWL(0 {floor(c0/16) > 3 ? vddd : 0} {t1} {floor(c0/16) > 3 ? vddd : 0} {t1+50n} {floor(c1/16) > 3 ? vddd : 0}
+ {t2} {floor(c1/16) > 3 ? vddd : 0} {t2+50n} {floor(c2/16) > 3 ? vddd : 0}
+ {t3} {floor(c2/16) > 3 ? vddd : 0} {t3+50n} {floor(c3/16) > 3 ? vddd : 0})
Vt2 t2 0 PWL(0 {floor(c0/16) > 2 ? vddd : 0} {t1} {floor(c0/16) > 2 ? vddd : 0} {t1+50n} {floor(c1/16) > 2 ? vddd : 0}
+ {t2} {floor(c1/16) > 2 ? vddd : 0} {t2+50n} {floor(c2/16) > 2 ? vddd : 0}
+ {t3} {floor(c2/16) > 2 ? vddd : 0} {t3+50n} {floor(c3/16) > 2 ? vddd : 0})
Vt1 t1 0 PWL(0 {floor(c0/16) > 1 ? vddd : 0} {t1} {floor(c0/16) > 1 ? vddd : 0} {t1+50n} {floor(c1/16) > 1 ? vddd : 0}
+ {t2} {floor(c1/16) > 1 ? vddd : 0} {t2+50n} {floor(c2/16) > 1 ? vddd : 0}
+ {t3} {floor(c2/16) > 1 ? vddd : 0} {t3+50n} {floor(c3/16) > 1 ? vddd : 0})
Vt0 t0 0 PWL(0 {floor(c0/16) > 0 ? vddd : 0} {t1} {floor(c0/16) > 0 ? vddd : 0} {t1+50n} {floor(c1/16) > 0 ? vddd : 0}
+ {t2} {floor(c1/16) > 0 ? vddd : 0} {t2+50n} {floor(c2/16) > 0 ? vddd : 0}
+ {t3} {floor(c2/16) > 0 ? vddd : 0} {t3+50n} {floor(c3/16) > 0 ? vddd : 0})
Vb3 b3 0 PWL(0 {floor(c0/8) - 2*floor(c0/16) > 0 ? vddd : 0} {t1} {floor(c0/8) - 2*floor(c0/16) > 0 ? vddd : 0} {t1+50n} {floor(c1/8) - 2*floor(c1/16) > 0 ? vddd : 0}
+ {t2} {floor(c1/8) - 2*floor(c1/16) > 0 ? vddd : 0} {t2+50n} {floor(c2/8) - 2*floor(c2/16) > 0 ? vddd : 0}
+ {t3} {floor(c2/8) - 2*floor(c2/16) > 0 ? vddd : 0} {t3+50n} {floor(c3/8) - 2*floor(c3/16) > 0 ? vddd : 0})
Vb2 b2 0 PWL(0 {floor(c0/4) - 2*floor(c0/8) > 0 ? vddd : 0} {t1} {floor(c0/4) - 2*floor(c0/8) > 0 ? vddd : 0} {t1+50n} {floor(c1/4) - 2*floor(c1/8) > 0 ? vddd : 0}
+ {t2} {floor(c1/4) - 2*floor(c1/8) > 0 ? vddd : 0} {t2+50n} {floor(c2/4) - 2*floor(c2/8) > 0 ? vddd : 0}
+ {t3} {floor(c2/4) - 2*floor(c2/8) > 0 ? vddd : 0} {t3+50n} {floor(c3/4) - 2*floor(c3/8) > 0 ? vddd : 0})
Vb1 b1 0 PWL(0 {floor(c0/2) - 2*floor(c0/4) > 0 ? vddd : 0} {t1} {floor(c0/2) - 2*floor(c0/4) > 0 ? vddd : 0} {t1+50n} {floor(c1/2) - 2*floor(c1/4) > 0 ? vddd : 0}
+ {t2} {floor(c1/2) - 2*floor(c1/4) > 0 ? vddd : 0} {t2+50n} {floor(c2/2) - 2*floor(c2/4) > 0 ? vddd : 0}
+ {t3} {floor(c2/2) - 2*floor(c2/4) > 0 ? vddd : 0} {t3+50n} {floor(c3/2) - 2*floor(c3/4) > 0 ? vddd : 0})
Vb0 b0 0 PWL(0 {floor(c0/1) - 2*floor(c0/2) > 0 ? vddd : 0} {t1} {floor(c0/1) - 2*floor(c0/2) > 0 ? vddd : 0} {t1+50n} {floor(c1/1) - 2*floor(c1/2) > 0 ? vddd : 0}
+ {t2} {floor(c1/1) - 2*floor(c1/2) > 0 ? vddd : 0} {t2+50n} {floor(c2/1) - 2*floor(c2/2) > 0 ? vddd : 0}
+ {t3} {floor(c2/1) - 2*floor(c2/2) > 0 ? vddd : 0} {t3+50n} {floor(c3/1) - 2*floor(c3/2) > 0 ? vddd : 0})
Rt6 t6 T6 1k
Rt5 t5 T5 1k
Rt4 t4 T4 1k
Rt3 t3 T3 1k
Rt2 t2 T2 1k
Rt1 t1 T1 1k
Rt0 t0 T0 1k
Rb3 b3 B3 1k
Rb2 b2 B2 1k
Rb1 b1 B1 1k
Rb0 b0 B0 1k
.ends code_step
