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

The analog supply VDDA is 3.3 V (3.0 to 3.6 V), the logic supply VDDD is 1.2 V (1.08 to 1.32 V), and VREF is 1.5 V. The DAC has seven thermometer segments of 16 units for the three MSBs and binary groups of 8, 4, 2 and 1 units for the four LSBs. Each 10 nA unit is four 0.6 um x 10 um hv NMOS in series under its own cascode, and a segment is switched at its cascode gates, which a line switch drives to VCAS or to VSSA. A half-LSB cell (H) is switched on after the search, so the truncating search leaves a residual centred on zero.

## Blocks

| Cell | File | View in the channel | Function |
|---|---|---|---|
| ota | ip/ota.spice | schematic | two-stage Miller OTA, PMOS input pair, rppd nulling resistor, 60 uA |
| integrator | ip/integrator.spice | schematic | ota, 10 pF cap_cmim feedback, hv NMOS reset switch with a charge-cancelling dummy; port INN at the OTA's inverting gate, joined to the summing node in enkor_core |
| dac_array | ip/dac_array.spice, layout/dac_array.py | drawn and extracted | 127 units and the half-LSB cell, each with its cascode, 645 devices; netlist typed out by tools/gen_dac_array.py |
| dac_switch | ip/dac_switch.spice | schematic | the twelve cascode-gate line switches (inverter, pass device to VCAS, pull-down), 48 devices, typed out by the same script |
| bias | ip/bias.spice | schematic | IBIAS mirrors for the OTA and buffer, reference diode of 254 unit areas for VBN, cascode level VCAS decoupled by 10 pF of cap_cmim on chip |
| comparator | ip/comparator.spice | schematic | hv StrongARM with SR latch, compares INT with VREF |
| buffer | ip/buffer.spice | schematic | PMOS source follower with its n-well on OUT, cascoded current source, 50 uA |
| level_up, level_down | ip/level_up.spice, ip/level_down.spice | schematic | VDDD to VDDA and VDDA to VDDD shifters |
| enkor_core | ip/enkor_core.spice | schematic | the analog channel, parent of all cells above, with estimated wire loads outside the array (COL 150 fF, VBN, VCAS 50 fF each, INT, OUT 100 fF each) |
| enkor_cal | rtl/enkor_cal.sv | SystemVerilog in Icarus | search, code decoder, reset and line sequencing |

The port list of enkor_cal follows the architecture, with one input added. A rising edge of line_start (synchronised to the 200 kHz clock) begins each line after calibration with 2 cycles of reset, so the panel controller changes rows only while RST is held. A search starts only on a synchronised rising edge of cal_start, and RST is held from rst_n until the first trial.

## Layout of the DAC array

`make layout` runs layout/dac_array.py, a klayout.db script with the kit's devices, and writes build/layout/dac_array.gds (never committed). The 129 unit cells (127 units and the two stacks of H) and three fill dummies sit in two rows of 66, ringed by dummies to a grid of 4 x 68 cells, 123.95 um x 186.2 um. The units of each thermometer segment and binary group are placed point-symmetric about the centre of the grid, so every line's centroid falls on it and a linear gradient cancels in every segment. A dummy is poly and active that form no transistor, with every piece tied to VSSA, so the layout and the schematic agree device for device. p+ substrate ties run beside every pair of unit columns. VBN, the twelve cascode-gate lines, COL and VSSA run in fixed tracks, and every port is labelled on metal in the top cell.

![DAC array layout](doc/dac_array_layout.png)

The picture is drawn from the built GDS by layout/plot_layout.py (`make layout-png`). signoff checks the cell with the kit's DRC deck and with LVS, and extracts it with capacitance only (1111 coupling capacitors). The project's own script, layout/check_rules.py (`make rules`), measures LU.b (every N+ area outside a well within 20 um of a contacted substrate tie) and the wide-line spacing rules of Metal1 to Metal5 and TopMetal2 on the same GDS, and fails on a violation or on a GDS that it cannot read.

## Results

All figures below come from `.ci/run` on a fresh clone of commit 94a1f01, with an empty HOME, on 2026-12-24 (signoff 1.6c). No figure comes from the model, which is not built yet. The corners are tt (3.3 V, 27 C), slow_cold (ss, wcs passives, 3.0 V, 0 C) and fast_hot (ff, bcs passives, 3.6 V, 70 C). In the benches marked "extracted" the DAC array is simulated from its extraction (build/layout/dac_array.gds of the same commit) and every other cell from its schematic; the rest are schematic only. signoff's own table labels every row "met on the schematic", since it names a run extracted only when no cell in it is a schematic.

| Row | Limit | tt | Worst, where | Status |
|---|---|---|---|---|
| residual | at most 15 nA | 3.40 / 1.74 / 1.87 nA at 0.2 / 0.635 / 1.2 uA | 4.95 nA, slow_cold 1.2 uA | met, extracted array |
| residual_mismatch | at most 15 nA in 8 samples at 0.63 uA | 3.30 to 7.32 nA, codes 63 (2 samples) and 64 (6) | 7.32 nA, sample 7 | met, extracted array |
| signal | 0.8 to 1.2 nA | 0.996 nA at each pedestal | 0.906 nA slow_cold, 1.107 nA fast_hot | met, extracted array |
| signal_tt | 0.9 to 1.1 nA | 0.996 nA at each pedestal | 0.996 nA | met, extracted array |
| noise | at most 0.05 nA rms | 0.0344 nA rms | 0.0353 nA rms, fast_hot | met, extracted array (estimate from .noise) |
| phase_margin | at least 55 deg | 74.4 deg | 73.1 deg, fast_hot | met, extracted array |
| swing | at least 1.5 V (slow_cold only) | not run (the row is at slow_cold) | 1.94 V, slow_cold | met, schematic |
| reset_settling | at most 5 us | 2.71 us | 2.84 us, slow_cold | met, schematic |
| dac_step | 0.5 to 1.5 LSB in each of 30 samples | 0.79 to 1.26 LSB | 1.26 LSB, sample 11 | met, extracted array |
| power | at most 0.75 mW (tt only) | 0.405 mW | 0.405 mW | met, extracted array |
| temperature_drift (stretch) | at most 20 nA | 0.645 nA (code 64 held; net current -1.24 / -1.74 / -2.39 nA at 0 / 27 / 70 C) | 0.645 nA, tt | met, extracted array |
| model_agreement | at most 2 nA | not built | | open (signoff/pending) |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | not built | | open (signoff/pending) |
| flow_violations, flow_setup, flow_hold | 0, slack at least 0 | not built | | open (signoff/pending) |

The project's own rows, in signoff/enkor.toml:

| Row | Limit | tt | Worst, where | Status |
|---|---|---|---|---|
| column_peak (review case C2) | at most 3.6 V | 2.08 / 2.23 / 2.89 V | 2.99 V, fast_hot 1.2 uA | met, extracted array |
| boundary_residual (review case D4) | at most 13.35 nA in each of 30 samples | 4.75 to 8.14 nA | 8.14 nA, sample 18 | met, extracted array |
| code_settle (review case D1) | at most 0.5 nA | 0.0004 nA | 0.0015 nA, fast_hot | met, extracted array |
| comparator_rails | 0 wrong decisions | 0 | 0 | met, schematic |
| comparator_offset | within -12 to 12 mV, mean and 3 sigma of 30 samples | -8.53 to 8.89 mV | 8.89 mV | met, schematic |
| shifter_levels | 0 misses | 0 | 0 | met, schematic |
| shifter_up_edge | at most 20 ns | 6.71 ns | 8.49 ns, slow_cold | met, schematic |
| shifter_down_delay | at most 20 ns | 4.48 ns | 4.87 ns, slow_cold | met, schematic |

The search found codes 20, 64 and 121 at the three pedestals at tt and fast_hot, and 20, 64 and 122 at slow_cold, each with cal_done set and cal_range clear. Over the 30 dac_step samples the mean LSB was 9.80 to 9.90 nA and H was 4.75 to 5.01 nA. At the code step from 0 to 64, VCAS dipped by 46.7 mV at tt (41.8 mV slow_cold, 53.2 mV fast_hot), and VBN settled to within 0.01 % in 13.5 to 13.7 us after IBIAS was switched on (dac_settle bench).

The array alone, in signoff/dac_array.toml, ended SIGNOFF PASS in the same run: DRC clean, LVS matched, the extraction ran, dac_step on the extracted array 0.79 to 1.26 LSB in 30 samples, and its planted layout fault (tests/faults/dac_cascode_wrong_track.patch, one unit's cascode gate on the neighbouring segment's line) was caught by LVS. The cell's area is 23079 um2.

The column's peak comes from the reset that ends a trial in which INT reached its rail, not from start-up.

### Corner crossings

The pairings of process, passives, supply and temperature that CI leaves out were run once outside CI with `make crossings` (crossings/enkor_crossings.toml); doc/crossings.md records every figure with its date and commit. Every row was met at every crossing: phase margin 72.1 deg or more, reset settling 3.01 us or less, swing 1.93 V or more, noise 0.0353 nA rms or less, boundary_residual 4.95 nA or less, comparator and shifters with no errors and edges within 9.6 ns, and the calibration at 0.63 uA with residual 6.31 nA at slow_hot and 1.46 nA at fast_slowpassive.

## Running it

You need the tools of this machine on PATH: ngspice 45 with its XSPICE code models and d_cosim for Icarus, Icarus Verilog, KLayout with its Python module, Magic and netgen, the IHP SG13G2 kit under PDK_ROOT, Python 3 with numpy, scipy, pytest and klayout, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every item that failed is on the list of open items in signoff/pending.

Set up and run the main job, the calibration bench at the typical corner:

```
python3 -m pip install numpy scipy pytest klayout && make bench BENCH=calibration CORNER=tt
```

Run the tests:

```
make test
```

`make test` builds the logic, the generated netlists and the layout, runs the layout rule script on build/layout/dac_array.gds, and then the tests under tests/: the measurement code (noise, swing, drift) with known answers and garbled inputs, the logic's build and its d_cosim port order, the generated netlists, the sequence cases of enkor_cal in Icarus (tests/rtl/enkor_cal_cases.sv: RST held from rst_n until the first trial, cal_start held past cal_done, line_start at 14 phases after the search), and the layout rule script on small layouts: one that passes, one planted violation of each rule that must fail, and missing or garbled GDS files that must fail. Each of three deliberate logic bugs under tests/faults/ is applied to a copy and must be caught.

Other targets: `make layout` draws the array, `make layout-png` draws its picture, `make rules` runs the project's rule script, `make signoff` runs the whole sign-off of the channel, `make crossings` runs the corner crossings (outside CI), and `make pending` prints the open items. CI runs `.ci/run`, which installs any missing Debian package and the Python packages, builds, runs `make test` and then `signoff run` on every configuration in signoff/.

## Run time

One calibration run at tt with the extracted array (iped = 0.635 uA, 1.27 ms of simulated time with the logic in Icarus through d_cosim) took 255.6 s of CPU time (254.8 s user, 0.8 s system) on 2026-12-24, run alone from the deck of the CI run above with nothing else running on the machine. The first cut's run, with the schematic array and 1.36 ms of simulated time, was recorded at 177 s earlier on the same day. Run again later beside the extracted deck, at the same time, the first cut's deck took about 300 s, as much as the extracted one, so the extraction did not slow the run and the 177 s came from a quieter machine.

`.ci/run` on a fresh clone of commit 94a1f01 with an empty HOME took 7124 s of CPU time (7089 s user, 35 s system), that is 118.7 CPU-minutes against the budget of 120, and 1132 s (18.9 min) of wall time on 8 cores, against 30 minutes. The margin on CPU time is thin; the steps that brought it under the budget and the changes that were tried and not kept are in doc/design_notes.md.
