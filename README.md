# ENKOR

ENKOR is one column of an X-ray flat-panel readout chip, in IHP SG13G2 on sg13_hv devices at 3.3 V. A current-mediated amorphous-silicon pixel drives the column with a DC pedestal of 0.2 to 1.2 uA and a signal near 1 nA. The channel holds the column at a virtual ground and sinks the pedestal there with an on-chip 7-bit current DAC, so the 10 pF integrator sees only the signal and what is left of the pedestal. At power-up a successive-approximation search trims the DAC during a dark read, from the sign of the integrator's ramp. The main figure is the pedestal left after calibration, at most 15 nA at every corner.

```
 pixel (bench)          +------------------ cap_cmim 10 pF -------------------+
 Ipedestal + Isignal    |  +--------------- reset switch (RSTH) --------------+
 20 pF, 5 kOhm    COL   |  |                                                  |
 ---------------------+-+--+-- INN                                            |
                      |        ota >--------------------------------+---------+-- INT
                      |  VREF --- INP                               |         |
                      |                          comparator <-------+         +--> buffer --> OUT
                      +-- dac_array <-- VBN, VCAS (bias <-- IBIAS)       |
                             ^ T6..T0 B3..B0 H          CMP_CLK, CMP      |
                             |                                            v
                      level_up x 14  <---- enkor_cal (VDDD) ----> level_down
```

The analog supply VDDA is 3.3 V (3.0 to 3.6 V), the logic supply VDDD is 1.2 V (1.08 to 1.32 V), and VREF is 1.5 V. The DAC has seven thermometer segments of 16 units for the three MSBs and binary groups of 8, 4, 2 and 1 units for the four LSBs. Each 10 nA unit is four 0.6 um x 10 um hv NMOS in series under its own cascode, and a segment is switched at its cascode gates. A half-LSB cell (H) is switched on after the search, so the truncating search leaves a residual centred on zero.

## Blocks

| Cell | File | Function |
|---|---|---|
| ota | ip/ota.spice | two-stage Miller OTA, PMOS input pair, rppd nulling resistor, 60 uA |
| integrator | ip/integrator.spice | ota, 10 pF cap_cmim feedback, hv NMOS reset switch with a charge-cancelling dummy |
| dac_array | ip/dac_array.spice | 127 units and the half-LSB cell, 692 devices, typed out by tools/gen_dac_array.py |
| bias | ip/bias.spice | IBIAS mirrors for the OTA and buffer, reference diode of 254 unit areas for VBN, cascode level VCAS |
| comparator | ip/comparator.spice | hv StrongARM with SR latch, compares INT with VREF |
| buffer | ip/buffer.spice | PMOS source follower with its n-well on OUT, cascoded current source, 50 uA |
| level_up, level_down | ip/level_up.spice, ip/level_down.spice | VDDD to VDDA and VDDA to VDDD shifters |
| enkor_core | ip/enkor_core.spice | the analog channel, parent of all cells above |
| enkor_cal | rtl/enkor_cal.sv | search, code decoder, reset and line sequencing (SystemVerilog) |

The port list of enkor_cal follows the architecture, with one input added. A rising edge of line_start (synchronised to the 200 kHz clock) begins each line after calibration with 2 cycles of reset, so the panel controller changes rows only while RST is held. A search starts only on a synchronised rising edge of cal_start, and RST is held from rst_n until the first trial.

## Results

All figures below come from one `signoff run signoff/enkor.toml` on 2026-12-24 (signoff 1.6c), on the schematic netlists: no layout is drawn or extracted yet, and no figure comes from the model, which is not built yet. The corners are tt (3.3 V, 27 C), slow_cold (ss, wcs passives, 3.0 V, 0 C) and fast_hot (ff, bcs passives, 3.6 V, 70 C).

| Row | Limit | tt | Worst, where | Status |
|---|---|---|---|---|
| residual | at most 15 nA | 3.41 / 1.76 / 1.86 nA at 0.2 / 0.635 / 1.2 uA | 4.51 nA, slow_cold 1.2 uA | met, schematic |
| signal | 0.8 to 1.2 nA | 0.996 nA at each pedestal | 0.906 nA slow_cold, 1.107 nA fast_hot | met, schematic |
| signal_tt | 0.9 to 1.1 nA | 0.996 nA at each pedestal | 0.996 nA | met, schematic |
| noise | at most 0.05 nA rms | 0.0344 nA rms | 0.0353 nA rms, fast_hot | met, schematic |
| phase_margin | at least 55 deg | 73.1 deg | 71.8 deg, fast_hot | met, schematic |
| swing | at least 1.5 V (slow_cold only) | not run (the row is at slow_cold) | 1.94 V, slow_cold | met, schematic |
| reset_settling | at most 5 us | 2.71 us | 2.84 us, slow_cold | met, schematic |
| dac_step | 0.5 to 1.5 LSB in each of 30 samples | 0.82 to 1.23 LSB | 1.23 LSB, sample 1 | met on the schematic; the row asks for the extracted array, not drawn yet |
| power | at most 0.75 mW (tt only) | 0.405 mW | 0.405 mW | met, schematic |
| model_agreement | at most 2 nA | not built | | open (signoff/pending) |
| temperature_drift (stretch) | at most 20 nA | not built | | open (signoff/pending) |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | not built | | open (signoff/pending) |
| flow_violations, flow_setup, flow_hold | 0, slack at least 0 | not built | | open (signoff/pending) |
| column_peak (project's own, review case C2) | at most 3.6 V | 2.08 / 2.22 / 2.89 V | 2.98 V, fast_hot 1.2 uA | met, schematic (the row was added after this run; the `.ci/run` below judged it, with every other figure equal to this run's) |

The search found codes 20, 64 and 121 at the three pedestals at tt and fast_hot, and 20, 64 and 122 at slow_cold, each with cal_done set and cal_range clear. In the same run the DAC's mean LSB over the 30 samples was 9.8 to 9.9 nA, and VBN settled to 0.01 % in about 13 us after a full-scale step.

The column's peak comes from the reset that ends a trial in which INT reached its rail, not from start-up. In the tt run at 0.635 uA, with the waveforms written out, COL stayed below 13 mV until the supplies and IBIAS were up, and peaked at 2.22 V 0.3 us after the reset at 362.5 us.

## Running it

You need the tools of this machine on PATH: ngspice 45 with its XSPICE code models and d_cosim for Icarus, Icarus Verilog, the IHP SG13G2 kit under PDK_ROOT, Python 3 with numpy, scipy and pytest, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every item that failed is on the list of open items in signoff/pending.

Set up and run the main job, the calibration bench at the typical corner:

```
python3 -m pip install numpy scipy pytest && make bench BENCH=calibration CORNER=tt
```

Run the tests:

```
make test
```

The tests check the measurement code with known answers and garbled inputs, the logic's build and its d_cosim port order, the generated DAC netlist, and the sequence cases of enkor_cal in Icarus (tests/rtl/enkor_cal_cases.sv): RST held from rst_n until the first trial, cal_start held past cal_done, and line_start at 14 phases after the search. Each of three deliberate logic bugs under tests/faults/ is applied to a copy and must be caught.

`make signoff` runs the whole sign-off, and `make pending` prints the open items. CI runs `.ci/run`, which installs the Python packages, builds the logic, runs the tests and then `signoff run` on every configuration in signoff/.

## Run time

One calibration run at tt (iped = 0.635 uA, 1.36 ms of simulated time with the logic in Icarus through d_cosim) took 177 s of CPU time (176.6 s user, 1.1 s system) in `signoff sim signoff/enkor.toml calibration --corner tt --at iped=0.635u` on 2026-12-24, with nothing else running on the machine. That is 37 % of the 8-minute budget of design review R7. In the whole `signoff run` of the same day the spec group, with all nine calibration points and the other benches sharing the 8 cores, took 442 s of wall time. No planted fault aims at the calibration rows, which would rerun all nine points.

`.ci/run` on a fresh clone with an empty HOME took 438 s and 498 s of wall time on 8 cores in two runs on 2026-12-24 (the first used 51.5 min of CPU time), against the 30-minute aim. It gave the same figures as the table above, and its `signoff run` ended SIGNOFF OPEN.
