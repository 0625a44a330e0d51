* Code lines of one bank column
* Each line is at VDDD or 0 through 1 kOhm, thermometer over binary. The
* column holds code c0, then steps to c1, c2 and c3 at t1, t2 and t3.
.func tline(code, k) {floor(code/16) > k ? vddd : 0}
.func bline(code, k) {floor(code/pwr(2,k)) - 2*floor(code/pwr(2,k+1)) > 0 ? vddd : 0}

.subckt code_step T6 T5 T4 T3 T2 T1 T0 B3 B2 B1 B0 params: c0=0 c1=0 c2=0 c3=0 t1=1 t2=2 t3=3
Vt6 t6 0 PWL(0 {tline(c0,6)} {t1} {tline(c0,6)} {t1+50n} {tline(c1,6)} {t2} {tline(c1,6)} {t2+50n} {tline(c2,6)} {t3} {tline(c2,6)} {t3+50n} {tline(c3,6)})
Vt5 t5 0 PWL(0 {tline(c0,5)} {t1} {tline(c0,5)} {t1+50n} {tline(c1,5)} {t2} {tline(c1,5)} {t2+50n} {tline(c2,5)} {t3} {tline(c2,5)} {t3+50n} {tline(c3,5)})
Vt4 t4 0 PWL(0 {tline(c0,4)} {t1} {tline(c0,4)} {t1+50n} {tline(c1,4)} {t2} {tline(c1,4)} {t2+50n} {tline(c2,4)} {t3} {tline(c2,4)} {t3+50n} {tline(c3,4)})
Vt3 t3 0 PWL(0 {tline(c0,3)} {t1} {tline(c0,3)} {t1+50n} {tline(c1,3)} {t2} {tline(c1,3)} {t2+50n} {tline(c2,3)} {t3} {tline(c2,3)} {t3+50n} {tline(c3,3)})
Vt2 t2 0 PWL(0 {tline(c0,2)} {t1} {tline(c0,2)} {t1+50n} {tline(c1,2)} {t2} {tline(c1,2)} {t2+50n} {tline(c2,2)} {t3} {tline(c2,2)} {t3+50n} {tline(c3,2)})
Vt1 t1 0 PWL(0 {tline(c0,1)} {t1} {tline(c0,1)} {t1+50n} {tline(c1,1)} {t2} {tline(c1,1)} {t2+50n} {tline(c2,1)} {t3} {tline(c2,1)} {t3+50n} {tline(c3,1)})
Vt0 t0 0 PWL(0 {tline(c0,0)} {t1} {tline(c0,0)} {t1+50n} {tline(c1,0)} {t2} {tline(c1,0)} {t2+50n} {tline(c2,0)} {t3} {tline(c2,0)} {t3+50n} {tline(c3,0)})
Vb3 b3 0 PWL(0 {bline(c0,3)} {t1} {bline(c0,3)} {t1+50n} {bline(c1,3)} {t2} {bline(c1,3)} {t2+50n} {bline(c2,3)} {t3} {bline(c2,3)} {t3+50n} {bline(c3,3)})
Vb2 b2 0 PWL(0 {bline(c0,2)} {t1} {bline(c0,2)} {t1+50n} {bline(c1,2)} {t2} {bline(c1,2)} {t2+50n} {bline(c2,2)} {t3} {bline(c2,2)} {t3+50n} {bline(c3,2)})
Vb1 b1 0 PWL(0 {bline(c0,1)} {t1} {bline(c0,1)} {t1+50n} {bline(c1,1)} {t2} {bline(c1,1)} {t2+50n} {bline(c2,1)} {t3} {bline(c2,1)} {t3+50n} {bline(c3,1)})
Vb0 b0 0 PWL(0 {bline(c0,0)} {t1} {bline(c0,0)} {t1+50n} {bline(c1,0)} {t2} {bline(c1,0)} {t2+50n} {bline(c2,0)} {t3} {bline(c2,0)} {t3+50n} {bline(c3,0)})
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
