ENKOR comparator offset by bisection
.include ../ip/level_up.spice
.include ../ip/level_down.spice

* Supplies
Vvdda vdda 0 {vdd}
Vvddd vddd 0 {vddd}

* VREF through 1 kOhm, decoupled
Vref ref_s 0 1.5
Rref ref_s inp 1k
Cref inp 0 10p

* INT stand-in, a level near VREF set by the search
Vint int_s 0 1.5
Rint int_s inn 5k
Cint inn 0 10p

* two strobes at VDDD, the second one decides
Vclk clk_s 0 pulse(0 {vddd} 0.5u 5n 5n 0.25u 0.5u 2)
Rclk clk_s cmp_clk 1k

* Strobe path, comparator and CMP path as in the channel
Xup cmp_clk clkh vddd vdda 0 level_up
Xcmp inp inn clkh q vdda 0 comparator
Xdown q cmp vddd 0 level_down
Ccmp cmp 0 20f

.control
save int_s cmp vddd

* Halve a 64 mV window twelve times, to 16 uV. CMP is high when INT is
* below the threshold, so the threshold lies above a level that reads high.
let low = 1.468
let high = 1.532
let step = 0
while step < 12
  let level = (low + high) / 2
  alter Vint dc = $&level
  tran 10n 1.45u
  meas tran decision find v(cmp) at=1.45u
  meas tran supply find v(vddd) at=1.45u
  if decision > supply / 2
    let low = level
  else
    let high = level
  end
  setplot const
  destroy all
  let step = step + 1
end

* report the threshold against VREF
let offset_mv = ((low + high) / 2 - 1.5) * 1000
echo "offset_mv = $&offset_mv"
.endc
.end
