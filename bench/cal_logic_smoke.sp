ENKOR calibration logic smoke run in d_cosim

.include ../bench/cal_logic.spice

.param target=77

* Supplies
Vvddd vddd 0 {vddd}

* Controller inputs through 1 kOhm
Vclk clk_s 0 pulse(0 {vddd} 2.5u 5n 5n 2.495u 5u)
Vrst_n rst_n_s 0 pwl(0 0 10u 0 10.005u {vddd})
Vcal cal_s 0 pwl(0 0 50u 0 50.005u {vddd})
Vline line_s 0 pwl(0 0 900u 0 900.005u {vddd} 920u {vddd} 920.005u 0
+ 1100u 0 1100.005u {vddd} 1120u {vddd} 1120.005u 0)
Rclk clk_s clk 1k
Rrst_n rst_n_s rst_n 1k
Rcal cal_s cal_start 1k
Rline line_s line_start 1k
Cclk clk 0 20f
Crst_n rst_n 0 20f
Ccal cal_start 0 20f
Cline line_start 0 20f

* Comparator stand-in, 1 while the code is at or below the target
Bcmp cmp_s 0 v = (((v(code6)>{vddd/2})*64 + (v(code5)>{vddd/2})*32 + (v(code4)>{vddd/2})*16
+ + (v(code3)>{vddd/2})*8 + (v(code2)>{vddd/2})*4 + (v(code1)>{vddd/2})*2
+ + (v(code0)>{vddd/2})) <= {target}) * {vddd}
Rcmp cmp_s cmp 1k
Ccmp cmp 0 100f

Xlogic clk rst_n cal_start line_start cmp rst cmp_clk t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0 h
+ code6 code5 code4 code3 code2 code1 code0 cal_done cal_range vddd cal_logic

* Next-stage load on every output
Crst rst 0 50f
Ccmp_clk cmp_clk 0 50f
Ct6 t6 0 50f
Ct5 t5 0 50f
Ct4 t4 0 50f
Ct3 t3 0 50f
Ct2 t2 0 50f
Ct1 t1 0 50f
Ct0 t0 0 50f
Cb3 b3 0 50f
Cb2 b2 0 50f
Cb1 b1 0 50f
Cb0 b0 0 50f
Ch h 0 50f
Ccode6 code6 0 50f
Ccode5 code5 0 50f
Ccode4 code4 0 50f
Ccode3 code3 0 50f
Ccode2 code2 0 50f
Ccode1 code1 0 50f
Ccode0 code0 0 50f
Ccal_done cal_done 0 50f
Ccal_range cal_range 0 50f

.control
save vddd rst cmp_clk t6 t5 t4 t3 t2 t1 t0 b3 b2 b1 b0 h code6 code5 code4 code3 code2 code1 code0 cal_done cal_range
echo "smoke: transient to 1.3 ms"
tran 50n 1.3m
let half = v(vddd)[0]/2
let last = length(time) - 1

* Count strobes and reset edges
meas tran strobes_first when v(cmp_clk)=$&half rise=1
meas tran strobes_last when v(cmp_clk)=$&half rise=7
meas tran done_at when v(cal_done)=$&half rise=1
meas tran release_first when v(rst)=$&half fall=1
meas tran line_release_first when v(rst)=$&half fall=8
meas tran line_reset_second when v(rst)=$&half rise=9
meas tran line_release_second when v(rst)=$&half fall=9

* Read the code at the end
let code_final = (v(code6)[last] gt half)*64 + (v(code5)[last] gt half)*32
+ + (v(code4)[last] gt half)*16 + (v(code3)[last] gt half)*8
+ + (v(code2)[last] gt half)*4 + (v(code1)[last] gt half)*2
+ + (v(code0)[last] gt half)
let t_final = (v(t6)[last] gt half) + (v(t5)[last] gt half)
+ + (v(t4)[last] gt half) + (v(t3)[last] gt half)
+ + (v(t2)[last] gt half) + (v(t1)[last] gt half)
+ + (v(t0)[last] gt half)
let h_final = v(h)[last] gt half
let range_final = v(cal_range)[last] gt half
echo "smoke: code = $&code_final, thermometer ones = $&t_final, h = $&h_final, cal_range = $&range_final"
.endc

.end
