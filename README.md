# ENKOR

ENKOR is one column of an X-ray flat-panel readout chip, in IHP SG13G2 on sg13_hv devices at 3.3 V. A current-mediated amorphous-silicon pixel drives the column with a DC pedestal of 0.2 to 1.2 uA and a signal near 1 nA. The channel holds the column at a virtual ground and sinks the pedestal there with an on-chip 7-bit current DAC, so the 10 pF integrator sees only the signal and what is left of the pedestal. At power-up a successive-approximation search trims the DAC during a dark read, from the sign of the integrator's ramp. A low-gain setting for radiography adds 40 pF beside the 10 pF feedback capacitor, so that a line holds 250 nA of net current. The main figure is the pedestal left after calibration, at most 15 nA at every corner.

```
 pixel (bench)          +------------------ cap_cmim 10 pF -------------------+
 Ipedestal + Isignal    |  +--------------- reset switch (RSTH) --------------+
 20 pF, 5 kOhm    COL   |  |                                                  |
 ---------------------+-+--+-- INN       (CF2 40 pF switched in by G)       |
                      |        ota >--------------------------------+---------+-- INT
                      |  VREF --- INP                               |         |
                      |                          comparator <-------+         +--> buffer --> OUT
                      +-- dac_array <-- VBN, VCAS (reference, bias)      |
                             ^ T6..T0 B3..B0 H          CMP_CLK, CMP      |
                             |                                            v
                      level_up x 15  <---- enkor_cal (VDDD) ----> level_down
```

The analog supply VDDA is 3.3 V (3.0 to 3.6 V), the logic supply VDDD is 1.2 V (1.08 to 1.32 V), and VREF is 1.5 V. The DAC has seven thermometer segments of 16 units for the three MSBs and binary groups of 8, 4, 2 and 1 units for the four LSBs. Each 10 nA unit is four 0.6 um x 10 um hv NMOS in series under its own cascode, and a segment is switched at its cascode gates, which a line switch drives to VCAS or to VSSA. A half-LSB cell (H) is switched on after the search, so the truncating search leaves a residual centred on zero.

A bank of eight such columns shares one bias (enkor_bank). Each column makes its own VBN and VCAS from a current that the bias sends it, and the bias's PMOS gate line, which every column's feed shares, is filtered below the band, with a bypass closed at start-up by the logic's bias_settle.

The channel's datasheet, doc/datasheet.md, is its user guide: pins, operating conditions, the calibration sequence and its timing, the bank, the results by corner and the main curves.

## Blocks

| Cell | File | View in the channel | Function |
|---|---|---|---|
| ota | ip/ota.spice | inside the drawn integrator | two-stage Miller OTA, PMOS input pair, rppd nulling resistor, a PMOS from the first stage's output to VSSA, gated by the load diode, clamping that output so that a column railed low does not drag VREF, 60 uA |
| integrator | ip/integrator.spice, layout/integrator.py | drawn and extracted; on its schematic in the bank's configuration (signoff/pending) | ota, 10 pF cap_cmim feedback, hv NMOS reset switch with a charge-cancelling dummy, and CF2 for low gain: four 10 pF units switched at both plates by GH (an hv NMOS at the summing node, a complementary pair at INT) and held at VREF in high gain; port INN at the OTA's inverting gate, joined to the summing node in enkor_core |
| dac_array | ip/dac_array.spice, layout/dac_array.py | drawn and extracted | 127 units and the half-LSB cell, each with its cascode, 645 devices; netlist typed out by tools/gen_dac_array.py |
| dac_switch | ip/dac_switch.spice | schematic | the twelve cascode-gate line switches (inverter, pass device to VCAS, pull-down), 48 devices, typed out by the same script |
| bias | ip/bias.spice, layout/bias.py | drawn, extracted, fingers merged | shared chain from IBIAS: input diode, 20 uA PMOS mirror diode, and the PMOS gate line filtered by about 48 MOhm (six long NMOS in triode) and 100 pF to VDDA, with an NMOS and PMOS bypass closed by BIAS_SETTLE |
| bias_tap | ip/bias_tap.spice, layout/bias_tap.py | drawn and extracted | one column's currents from the bias: the OTA and buffer sinks (5 uA each) and the 2.54 uA PMOS reference feed |
| reference | ip/reference.spice, layout/reference.py | drawn, extracted, fingers merged | the column's own reference diode of 254 unit areas, fed at VBN, and its cascode level VCAS from a quarter of that current, decoupled by 10 pF of cap_cmim |
| comparator | ip/comparator.spice, layout/comparator.py | drawn and extracted | hv StrongARM with SR latch, compares INT with VREF |
| buffer | ip/buffer.spice | schematic | PMOS source follower with its n-well on OUT, cascoded current source, 50 uA |
| level_up, level_down | ip/level_up.spice, ip/level_down.spice | schematic | VDDD to VDDA and VDDA to VDDD shifters |
| enkor_column | ip/enkor_column.spice | schematic | one column without the shared bias: integrator, buffer, reference, DAC switch and array, comparator and the level shifters, with estimated wire loads of the pad runs (COL 150 fF, OUT 100 fF); the loads of INT, VBN and VCAS come from the drawn cells' extractions |
| enkor_core | ip/enkor_core.spice | schematic | the single channel: one enkor_column with the bias, one tap and the level_up of BIAS_SETTLE |
| enkor_bank | ip/enkor_bank.spice | schematic | eight enkor_columns, the bias with eight taps, and estimated resistance of VSSA, VDDA (20 mOhm) and VREF (10 Ohm) for each 200 um pitch; typed out by tools/gen_bank.py |
| enkor_cal | rtl/enkor_cal.sv | SystemVerilog in Icarus; routed by the kit's stock OpenROAD flow (flow/) | search, code decoder, reset and line sequencing, for a number of columns that search in step (parameter COLUMNS, 1 for the channel) |
| enkor_bank_cal | rtl/enkor_bank_cal.sv | SystemVerilog in Icarus; routed by the same flow | enkor_cal for the bank's eight columns |
| enkor_channel | model/enkor_channel.sv | real-number SystemVerilog | model of enkor_core for system simulation, with its parameters from block simulations at each corner |
| bank model | model/enkor_bank_model_bench.sv | real-number SystemVerilog | eight enkor_channel models calibrated by enkor_bank_cal, with one parameter set per corner |

The port list of enkor_cal follows the architecture, with one input added. A rising edge of line_start (synchronised to the 200 kHz clock) begins each line after calibration with 2 cycles of reset, so the panel controller changes rows only while RST is held. A search starts only on a synchronised rising edge of cal_start, and RST is held from rst_n until the first trial. The input gain_low and the output g select the gain line by line: g takes the synchronised gain_low at the clock edge that ends the first RST cycle of a line, so G changes only while the feedback capacitors are shorted, and g is low through every search and after rst_n.

## Layout

`make layout` builds the six drawn cells into build/layout/ (never committed), each from one klayout.db script under layout/. The integrator places the kit's PCells (nmosHV, pmosHV, cmim, rppd) and runs inside KLayout with the kit's library (`klayout -zz`); the other five draw their devices shape by shape with the kit's layers. Every port is labelled on metal in the top cell. Each cell fits the 200 um column; width and height are printed by its script, and the area is signoff's (the lvs figure CELL.area_um2).

| Cell | Width x height | Area | What is matched, and how |
|---|---|---|---|
| dac_array | 123.95 x 103.00 um | 12767 um2 | 129 unit cells (127 units and the two stacks of H) and three fill dummies in two rows of 66, ringed by dummies; the units of each segment and group placed point-symmetric about the centre, so every line's centroid falls on it; short dummy strips above and below |
| integrator | 191.70 x 439.00 um | 84156 um2 | the OTA's input pair as a common-centroid quad of 4 + 4 fingers with end dummies, the load pair interdigitated (2 + 2), the second stage and mirrors in rows beside; CF and the four CF2 units as one column of ten 81.6 x 40.8 um MIM halves (a MIM is limited to 5625 um2), CF in the middle and CF2's halves symmetric about it, with plate strips tied to VSSA beyond both ends; the Miller capacitor and RZ beside the amplifier; the reset and gain switches in their own rows, away from SUM's trunk |
| comparator | 15.62 x 36.28 um | 567 um2 | the input pair as a cross-coupled quad (A B over B A) with a dummy at each end of both rows; the latch pairs and precharge devices mirror-symmetric about the cell's axis |
| bias | 176.90 x 393.65 um | 69637 um2 | the input and feed stacks side by side in each of six rows, the input islands between feed islands so both centroids fall on the row centre; the PMOS mirror diode in eight rows of four; the 230-finger filter capacitor and the six 200 um filter strips in a serpentine beside it, in one n-well; the bypass switches at the bottom, their SETTLE bus away from PGATE |
| bias_tap | 54.60 x 176.40 um | 9631 um2 | the OTA and buffer sinks side by side in each of six rows; the eight-stage PMOS feed above them, one finger of the schematic's width a stage |
| reference | 188.22 x 231.78 um | 43626 um2 | the diode (254 strips) and the cascode mirror (64 strips), each strip the DAC unit's stack of four 0.6 x 10 um fingers at the unit's pitch, so the LSB tracks the array; three rows of 54 pairs with the mirror's strips spread through the diode's (21, 22, 21), both centroids on the array centre; VCAS's 10 pF as two MIM halves |

![DAC array layout](doc/dac_array_layout.png)
![Integrator layout](doc/integrator_layout.png)
![Comparator layout](doc/comparator_layout.png)
![Bias layout](doc/bias_layout.png)
![Bias tap layout](doc/bias_tap_layout.png)
![Reference layout](doc/reference_layout.png)

The pictures are drawn from the built GDS by layout/plot_layout.py (`make layout-png`). signoff checks each cell with the kit's DRC deck and with LVS, and extracts it with capacitance only. Magic extracts each gate stripe as a device of its own, so the reference (1301 devices against 12 in the schematic) and the bias (376 against 31) are simulated from Magic's netlist with the parallel fingers folded back into fingered devices by tools/merge_parallel.py (`make merged`, doc/design_notes.md); signoff checks that netlist against the schematic and against Magic's capacitance. The other cells are simulated from Magic's netlist as it is. Where a configuration lists a drawn cell, every bench that includes it simulates the extraction, so the estimated wire loads of INT, VBN and VCAS left the column. The project's own script, layout/check_rules.py (`make rules`), measures LU.b (every N+ area outside a well within 20 um of a contacted substrate tie) and the wide-line spacing rules of Metal1 to Metal5 and TopMetal2 on every built GDS, and fails on a violation or on a GDS that it cannot read.

Each drawn cell has a configuration of its own with one row on that cell alone: signoff/dac_array.toml (dac_step in 30 samples), signoff/integrator.toml (the locked phase_margin of the integrate, reset and low-gain loops at every corner), signoff/comparator.toml (comparator_offset in 30 samples) and signoff/bias.toml (bias_noise_common, the DAC current noise at full scale from the drawn shared chain, bench/bias_noise.sp). Each has a planted layout fault that its LVS must catch where the cell has one: a cascode gate of the array on the wrong line (tests/cases/dac_cascode_wrong_track.patch) and the top plate of one CF2 unit on SUM instead of behind its gain switch (tests/cases/integrator_cf2_plate_on_sum.patch).

## Model of the channel

model/enkor_channel.sv models enkor_core as its equations: the DAC current is code 0's plus what each line and H add alone, scaled by the array's output conductance where the summing node leaves VREF; INT starts from VREF plus the amplifier's offset and the reset switch's injection step when RST falls, and falls by the net charge over the feedback capacitance (c_f, or c_f_low when g is high), held between the amplifier's rails, beyond which the summing node leaves the virtual ground; the comparator decides on the strobe with its own offset. model/enkor_model_bench.sv puts it beside rtl/enkor_cal.sv with a controller that has the calibration bench's timing, and runs a calibration, the 128-code sweep, a pedestal sweep or one line at a held code.

The model bench (`signoff sim signoff/enkor.toml model`, measure/model.py) simulates the blocks on transistors at the corner being judged: the DAC table with code 0, each of the eleven code lines alone, H alone and the whole codes 63, 64 and 127 (bench/model_dac.sp, with the extracted array, and the ota and buffer cells on the bias's OTA and buffer pins), the integrator's offset, reset step, feedback capacitance at both gains and rails (bench/model_integrator.sp), and the comparator's offset (bench/comparator_offset.sp). It writes parameters.txt, which the model reads. Without a pedestal it sweeps the 128 codes (DNL, INL), calibrates the model at every pedestal from 0.2 to 1.2 uA in 1 nA steps (model_residual), and runs one low-gain line at code 64 with H, a 0.635 uA pedestal and a 200 nA signal on the model and on transistors (bench/model_low_gain.sp), whose INT ramps it refers to the input through the model's c_f_low (model_low_gain_agreement). At each of the three pedestals it calibrates the model and replays the model's seven trial codes and its final code on the whole channel on transistors from start-up, with the logic's timing (bench/model_replay.sp), and compares the net integrator current at each strobe and on the first dark line (model_agreement, review finding D2). It shares no results with other benches.

## Logic bench, reset test and flow

bench/logic/enkor_logic_bench.sv is a self-checking bench of enkor_cal for one column around the model (`make logic`, measure/logic.py). It checks RST held from rst_n until the first trial, pedestals across and beyond the DAC's range with cal_range, cal_start held past cal_done and high at reset, line_start at several phases after the search, a second search from running lines and from the end of a search, rst_n during a search, and the gain select (G changing only while RST is high, gain_low changed in mid-line taking effect at the next line, G low through every search and after rst_n, a search started from a low-gain line running at high gain and finding the same code), and prints logic.failures. bench/logic/enkor_cal_reset.sv drives reset with every input unknown and prints logic.unknown_outputs, the outputs still unknown after it.

bench/logic/enkor_bank_logic_bench.sv does the same for enkor_bank_cal around eight channel models (`python3 -m measure.logic --size bank`, the bank's rows bank_logic_bench and bank_logic_reset). It checks every column's trial codes, decision and final code against an ideal search of its own pedestal: eight different pedestals across the range, with neighbours whose codes differ in every bit, two columns out of range at either end beside columns in range, a second search with the pedestals moved one column on, every column alike and all but one alike, and rst_n in the third trial of a search. The reset test runs again with eight columns and counts every one of their 158 output bits. A deliberate test bug, tests/cases/cmp_steers_neighbour.patch, makes each column keep its bits on its neighbour's comparator, and the bank's configuration runs it as a fault that the bank's logic bench must catch.

flow/run_flow.sh runs the kit's stock OpenROAD flow on enkor_cal (or on enkor_bank_cal, `sh flow/run_flow.sh enkor_bank_cal`) with the ihp-sg13g2 platform at 200 kHz (flow/config.mk and flow/bank_config.mk, which share flow/common.mk, and flow/constraint.sdc), times the routed design with the slow and fast Liberty corners and a 5 % derate (flow/timing.tcl), and prints its violations, setup slack and hold slack. Each design has its own work folder, build/flow/enkor_cal and build/flow/enkor_bank_cal, since CI runs both at once. flow/plot_layout.py draws doc/enkor_cal_layout.png and doc/enkor_bank_cal_layout.png from the routed GDS (`make flow-png`, `make bank-flow-png`).

## Model of the bank

model/enkor_bank_model_bench.sv runs eight enkor_channel models with enkor_bank_cal. The bank's model bench (`signoff sim signoff/enkor_bank.toml bank_model`, measure/bank_model.py) takes the model's parameters from the channel model's block simulations at the corner being judged, the same for every column, and calibrates the eight columns at once from power-up with the channel's timing. The pedestals are spread evenly from 0.2 to 1.2 uA and placed in the order 0, 4, 1, 5, 2, 6, 3, 7 of the spread, so neighbours lie about half the range apart and the highest sits in column 7, farthest from the bias. The row bank_model_residual holds the worst column's residual on the first dark line to 15 nA at every corner.

## Calibration of the whole bank on transistors

`make bank-calibration` calibrates the whole bank on transistors at tt, slow_cold and fast_hot (bench/bank_calibration.sp, with enkor_bank_cal in d_cosim through the generated harness bench/bank_cal_logic.spice and the pedestals of the bank's model), runs the bank's model at the same corners, and writes each column's code, residual and signal beside the model's code to build/bank_calibration/tables.md. Its configuration, bank_calibration/enkor_bank_calibration.toml, sits outside signoff/, because one run is about ten channel calibrations long. In d_cosim the sequencer runs inside bench/bank_cal_cosim.sv, which splits its 56-bit ports by column, because the co-simulation reads no more than 32 bits of a port (doc/design_notes.md). doc/bank.md records the last run, at commit 1550643 on 2026-12-26: every column found its code, with residuals of at most 3.52 nA at tt, 6.87 nA at slow_cold and 6.19 nA at fast_hot on the schematic with the extracted arrays, and five of the 16 codes at slow_cold and fast_hot one above the model's (all eight at tt as the model's).

## Results

The figures come from `.ci/run` on a fresh clone of commit 65adf40 with an empty HOME on 2026-12-26 (signoff 1.6c), started with a load average of 0.59 and named CI 65adf40 below. Every row of every configuration ran at every corner of its lock. The tables are typed out from the run's report by tools/results_table.py. "extracted cells" means a transistor simulation with every drawn cell that the bench includes (the DAC array, integrator, comparator, bias, tap and reference) from its extraction, the bias and reference with their parallel fingers merged, and the buffer, DAC switch and level shifters from their schematics; "extracted integrator", "extracted comparator" and "extracted array" name the one drawn cell of a bench; "integrator schematic" marks the bank's benches, which take the integrator from its schematic (signoff/pending); "schematic" means that every cell came from its schematic, and "model" the real-number model with its parameters from block simulations of the same run. signoff's own table labels every transistor row "met on the schematic", since it names a run extracted only when no cell in it is a schematic. The corners are tt (3.3 V, 27 C), slow_cold (ss, wcs passives, 3.0 V, 0 C) and fast_hot (ff, bcs passives, 3.6 V, 70 C).

The channel (signoff/enkor.toml), every row of the specification and the project's own rows of both gains:

| Row | Limit | tt | Worst, where | Unit | Source | Status |
|---|---|---|---|---|---|---|
| residual | at most 15 | 3.472 (iped=0.2u) / 1.99 (iped=0.635u) / 1.406 (iped=1.2u) | 5.484, slow_cold iped=1.2u | nA | extracted cells | met |
| signal | at least 0.8, at most 1.2 | 0.9938 (iped=0.2u) / 0.9942 (iped=0.635u) / 0.9944 (iped=1.2u) | 1.104, fast_hot iped=0.2u | nA | extracted cells | met |
| signal_tt | at least 0.9, at most 1.1 | 0.9938 (iped=0.2u) / 0.9942 (iped=0.635u) / 0.9944 (iped=1.2u) | 0.9938, tt iped=0.2u | nA | extracted cells | met |
| residual_mismatch | at most 15 | 1.702 to 6.087 in 8 samples | 6.087, tt iped=0.63u sample 1 | nA | extracted cells | met |
| noise | at most 0.05 | 0.03369 | 0.03441, fast_hot | nA rms | extracted cells, estimate from .noise | met |
| phase_margin | at least 55 | 73.86 | 72.57, fast_hot | deg | extracted cells | met |
| swing | at least 1.5 | (not at tt) | 1.937, slow_cold | V | extracted integrator | met |
| reset_settling | at most 5 | 2.535 | 2.663, slow_cold | us | extracted integrator | met |
| dac_step | at least 0.5, at most 1.5 | 0.7864 to 1.189 in 30 samples | 0.7864, tt sample 6 | LSB | extracted cells | met |
| power | at most 0.75 | 0.4332 | 0.4332, tt | mW | extracted cells | met |
| model_agreement | at most 2 | 0.05804 (iped=0.2u) / 0.05196 (iped=0.635u) / 0.4412 (iped=1.2u) | 0.659, fast_hot iped=1.2u | nA | model and extracted cells | met |
| logic_bench | at most 0 | 0 | 0, tt |  | logic bench in Icarus | met |
| logic_reset | at most 0 | 0 | 0, tt |  | logic bench in Icarus | met |
| flow_violations | at most 0 | 0 | 0, tt |  | routed logic | met |
| flow_setup | at least 0 | 3998 | 3998, tt | ns | routed logic | met |
| flow_hold | at least 0 | 0.1285 | 0.1285, tt | ns | routed logic | met |
| column_peak | at most 3.6 | 2.082 (iped=0.2u) / 2.227 (iped=0.635u) / 2.889 (iped=1.2u) | 2.982, fast_hot iped=1.2u | V | extracted cells | met |
| boundary_residual | at most 13.35 | 4.815 to 7.111 in 30 samples | 7.111, tt sample 20 | nA | extracted cells | met |
| code_settle | at most 0.5 | 0.0197 | 0.026, fast_hot | nA | extracted cells | met |
| comparator_rails | at most 0 | 0 | 0, tt |  | extracted comparator | met |
| shifter_levels | at most 0 | 0 | 0, tt |  | schematic | met |
| shifter_up_edge | at most 20 | 6.706 | 8.495, slow_cold | ns | schematic | met |
| shifter_down_delay | at most 20 | 4.475 | 4.87, slow_cold | ns | schematic | met |
| model_superposition | at most 1 | 0.002396 | 0.005477, fast_hot | nA | model | met |
| model_residual | at most 15 | 4.934 | 4.953, fast_hot | nA | model | met |
| gain_ratio | at least 4.8, at most 5.2 | 5.001 | 5.001, tt |  | extracted cells | met |
| signal_low | at least 160, at most 240 | 198.8 | 220.7, fast_hot | nA | extracted cells | met |
| signal_low_tt | at least 180, at most 220 | 198.8 | 198.8, tt | nA | extracted cells | met |
| low_full_scale | at most 0.2 | 0.00289 | 0.0051, fast_hot | % | extracted cells | met |
| low_full_scale_negative | at most 0.2 | 0.001246 | 0.001753, slow_cold | % | extracted cells | met |
| column_peak_low | at most 3.6 | 1.795 | 1.932, fast_hot | V | extracted cells | met |
| low_gain_swing | at least 1.5 | (not at tt) | 1.961, slow_cold | V | extracted integrator | met |
| low_gain_swing_above_vref | at least 0.35 | (not at tt) | 0.6165, slow_cold | V | extracted integrator | met |
| reset_settling_low | at most 5 | 2.675 | 2.823, slow_cold | us | extracted integrator | met |
| noise_low | at most 0.05 | 0.03402 | 0.03471, fast_hot | nA rms | extracted cells, estimate from .noise | met |
| model_low_gain_agreement | at most 2 | 0.004437 | 0.00767, slow_cold | nA | model and extracted cells | met |

Every row of the channel was met. Of its eight planted faults, seven were caught. int_switch_nmos_alone is not caught by low_full_scale_negative, as before, and is caught on low_gain_swing_above_vref; it stands in signoff/pending. The three faults whose slip lies in a drawn cell now patch its layout script too. The comparator's offset row moved to the comparator's own configuration (below).

The drawn cells' own configurations, each with its one row on the cell alone:

| Configuration | Row | Limit | tt | Worst, where | Unit | Source | Status |
|---|---|---|---|---|---|---|---|
| signoff/dac_array.toml | dac_step | at least 0.5, at most 1.5 | 0.8075 to 1.145 in 30 samples | 0.8075, tt sample 3 | LSB | extracted array | met |
| signoff/integrator.toml | phase_margin | at least 55 | 73.89 | 72.61, fast_hot | deg | extracted integrator | met |
| signoff/comparator.toml | comparator_offset | at least -12, at most 12 | (not at tt) | 11.87, tt, 3sigma of 30 samples | mV | extracted comparator | met |
| signoff/bias.toml | bias_noise_common | at most 0.01 | 0.007151 | 0.007345, slow_cold | nA rms | extracted bias, tap and reference, estimate from .noise | met |

Each of them passed DRC and LVS, and the integrator's planted layout fault (integrator_cf2_plate_on_sum) and the array's (dac_cascode_wrong_track) were caught by LVS.

The bank (signoff/enkor_bank.toml), the project's own rows:

| Row | Limit | tt | Worst, where | Unit | Source | Status |
|---|---|---|---|---|---|---|
| bank_settle | at most 0.5 | 0.017 | 0.0336, fast_hot | nA | extracted cells, integrator schematic | met |
| bank_hold | at most 0.1 | 0 | 0, tt | nA | extracted cells, integrator schematic | met |
| bank_crosstalk | at most 0.05 | 0.0385 | 0.0385, tt | nA | extracted cells, integrator schematic | met |
| bank_leakage | at most 0.1 | 0.02656 | 0.0325, fast_hot | nA | extracted cells, integrator schematic | met |
| bank_noise_common | at most 0.01 | 0.006464 | 0.006645, slow_cold | nA rms | extracted cells, estimate from .noise, integrator schematic | met |
| bank_noise_own | at most 0.05 | 0.03283 | 0.03361, fast_hot | nA rms | extracted cells, estimate from .noise, integrator schematic | met |
| bank_model_residual | at most 15 | 3.5 | 4.734, fast_hot | nA | model | met |
| bank_logic_bench | at most 0 | 0 | 0, tt |  | logic bench in Icarus | met |
| bank_logic_reset | at most 0 | 0 | 0, tt |  | logic bench in Icarus | met |
| bank_flow_violations | at most 0 | 0 | 0, tt |  | routed logic | met |
| bank_flow_setup | at least 0 | 3997 | 3997, tt | ns | routed logic | met |
| bank_flow_hold | at least 0 | 0.1154 | 0.1154, tt | ns | routed logic | met |

The bank's common noise is mostly the thermal noise of the filter's resistor. With its seven neighbours at the upper rail and at the lower rail column 7's reading moved by at most 0.0385 nA at tt, against 0.05 nA, with the integrator on its schematic; with the integrator's extraction the same bench read 0.068 nA at tt and 0.09 nA at fast_hot, and the bank's noise deck found no operating point at fast_hot, so the bank's configuration keeps the integrator on its schematic and signoff/pending holds the bank on the extracted integrator (doc/design_notes.md). The settling and leakage benches simulate the bank's DAC path with each column's integrator, held in reset, and buffer on the taps' sinks. The bank's planted fault filter_gates_on_vssa, now drawn in the bias's layout too, was caught by bank_leakage at every corner, and cmp_steers_neighbour by bank_logic_bench. The bank's model calibrated every column within 4.734 nA at every corner, and the eight-column sequencer routed with no violation and 0.1154 ns of hold slack at the fast corner.

Against CI a282ef6, the last run before the drawn cells, two worst figures moved by more than a quarter of their margin (doc/design_notes.md). dac_step's worst rose from 0.6854 LSB (tt, sample 29) to 0.7864 LSB (sample 6) in the channel and 0.8075 LSB (sample 3) in the array's own configuration: Magic numbers the extracted devices anew after the array's short dummy rows, and signoff draws each sample's mismatch by device, so the samples fall on other devices; the units did not change. comparator_offset rose from 8.89 to 11.87 mV: the mean stays at 0.13 mV, and 90 samples of another draw gave a sigma of 3.63 mV on the extraction and 4.07 mV on the schematic, so the 30-sample figure moved with the draw and the comparator sits near its 4 mV budget on both views. Every other worst figure moved by less than a quarter of its margin; among the larger moves, bank_settle rose from 0.013 to 0.0336 nA, bank_leakage from 0.02651 to 0.0325 nA and model_superposition from 0.0026 to 0.0055 nA, against limits of 0.5, 0.1 and 1 nA.

### Corner crossings

The pairings of process, passives, supply and temperature that CI leaves out are run outside CI with `make crossings` (crossings/enkor_crossings.toml, with the channel's leaf cells, limits and 1 POhm shunt), and doc/crossings.md records every figure with its date and commit. The last run, at commit 941bea0 with the gain bench and the low-gain rows added (5efda7d) on 2026-12-25, on the schematic with the extracted DAC array, met every row of both gains at every crossing: phase margin 71.97 deg or more, reset settling 2.78 us or less (2.96 us at low gain), swing 1.93 V or more (1.96 V at low gain, 0.61 V of it above VREF), noise 0.0345 nA rms or less (0.0350 at low gain), boundary_residual 4.95 nA or less, gain ratio 4.9997 to 4.9998, signal_low 181.1 to 221.4 nA, low-gain full scale within 0.005 %, comparator and shifters with no errors and edges within 9.6 ns, and the calibration at 0.63 uA with residual 6.52 nA at slow_hot and 1.26 nA at fast_slowpassive. The gain bench's stop at fast_cold_low, which the design review's fourth round recorded, came with the earlier 1 TOhm shunt and does not occur at 1 POhm (doc/design_notes.md).

## Running it

You need the tools of this machine on PATH: ngspice 45 with its XSPICE code models and d_cosim for Icarus, Icarus Verilog, KLayout with its Python module, Magic and netgen, the IHP SG13G2 kit under PDK_ROOT, the kit's OpenROAD flow under FLOW_HOME, Python 3 with numpy, scipy, pytest and klayout (and matplotlib for `make datasheet`), and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every item that failed is on the list of open items in signoff/pending.

Set up and run the main job, the calibration bench at the typical corner:

```
python3 -m pip install numpy scipy pytest klayout && make bench BENCH=calibration CORNER=tt
```

This runs every calibration that the bench's rows ask for at tt, each a simulation of the whole channel on transistors from power-up with the logic in Icarus: one at each of the three pedestals (0.2, 0.635 and 1.2 uA) and eight mismatch samples at 0.63 uA, eleven runs in all. make lists the runs before they start, and signoff prints nothing more until the last one has ended. The job was measured on a fresh clone of commit 22f89dc with an empty HOME at 6 min 40 s of wall time and 2199 CPU-s on 8 cores.

To run one calibration at one pedestal, without the mismatch samples:

```
make bench BENCH=calibration AT=iped=0.635u SAMPLES=0
```

AT and SAMPLES are passed to `signoff sim` as `--at` and `--samples`, as CORNER is passed as `--corner`. AT can hold several conditions separated by spaces, and commas in a value make a sweep (AT=iped=0.2u,1.2u). SAMPLES=0 leaves the mismatch rows out. At commit 2659386 the command above, with the layout and logic already built, took 279 CPU-s (278.1 s user, 1.3 s system) and 4 min 39 s of wall time, including the extraction of the DAC array, on the shared 8-core machine. It gave code 64, a residual of 1.74 nA and a signal of 0.996 nA.

Run the tests:

```
make test
```

`make test` builds the logic, the generated netlists, the six drawn cells and the merged netlists of the bias and reference, runs the layout rule script on every built GDS, and then the tests under tests/: the measurement code (noise, swing, drift) with known answers and garbled inputs, the logic's build and its d_cosim port order, the generated netlists, the logic benches and reset tests of both sizes (tests/test_logic.py), the model bench's helpers and the model itself at nominal parameters (tests/test_model.py), the bank's model at nominal parameters and its parser (tests/test_bank_model.py), the table of the bank's calibration (tests/test_bank_calibration_table.py), the flow's report parser on known and garbled reports (tests/test_flow_figures.py), the datasheet script's readers (tests/test_datasheet.py), the bank's noise shares and densities (tests/test_bank_noise.py), the bank's netlist against tools/gen_bank.py, the merging of parallel fingers on a small netlist (tests/test_merge_parallel.py), and the layout rule script on small layouts: one that passes, one planted violation of each rule that must fail, and missing or garbled GDS files that must fail. Each of seven deliberate logic bugs under tests/cases/ (rst_idle_low, cal_start_level, line_without_start, h_on_second_search, cal_range_unreset, g_follows_gain_low, bias_settle_held) is applied to a copy and must be caught by the channel's logic bench or reset test, and three (cmp_steers_neighbour, cal_range_unreset, h_on_second_search) by the bank's. cmp_steers_neighbour must leave the channel's benches clean, since with one column the neighbour is the column itself. The known answers that the tests read are kept under tests/cases/ too, in a folder for each test file (tests/cases/flow/final_report.txt for tests/test_flow_figures.py), and a test whose file is missing fails.

signoff runs the channel's planted faults, each a patch applied to a copy: bias_without_bypass, the gate-line filter of the bias left without its bypass switches (code_settle, whose bench opens the bypass after the start-up wait), buffer_well_on_vdda (swing), h_on_second_search (logic_bench), cal_range_unreset (logic_reset), switch_t3_on_t2, the T3 line switch driven from the T2 line, which the model's pedestal sweep shows (model_residual), g_follows_gain_low, g taking gain_low at once instead of at a line's reset (logic_bench), and int_switch_nmos_alone, CF2's INT-side plate switch as an NMOS alone, aimed at low_full_scale_negative and at low_gain_swing_above_vref. The bank's planted fault filter_gates_on_vssa, the gate-line filter's six NMOS resistors with their gates on VSSA as the PMOS stack they replaced had them, leaves the filter open and is aimed at bank_leakage in signoff/enkor_bank.toml, and cmp_steers_neighbour, each column of the sequencer keeping its bits on its neighbour's comparator, at bank_logic_bench. The array's layout fault dac_cascode_wrong_track is caught by LVS in signoff/dac_array.toml, and the integrator's, integrator_cf2_plate_on_sum (the top plate of one CF2 unit on SUM instead of behind its gain switch), by LVS in signoff/integrator.toml. The faults whose slip lies in a drawn cell (bias_without_bypass, filter_gates_on_vssa and int_switch_nmos_alone) make it in the cell's schematic and in its layout script alike, and rebuild the layout, so the faulted cell still matches its schematic and the rows see the slip in its extraction.

Other targets: `make layout` draws the six cells, `make merged` writes the merged netlists of the bias and reference, `make layout-png` draws the cells' pictures, `make rules` runs the project's rule script on every cell, `make logic` runs the channel's logic bench and reset test, `make flow` and `make bank-flow` run the OpenROAD flow of the channel's and the bank's sequencer and `make flow-png` and `make bank-flow-png` draw their pictures, `make datasheet` runs the datasheet's benches and draws its curves (doc/datasheet.md), `make signoff` runs the whole sign-off of the channel (`signoff run signoff/enkor_bank.toml` that of the bank), `make crossings` runs the corner crossings and `make bank-calibration` the bank's calibration on transistors (both outside CI), and `make pending` prints the open items. CI runs `.ci/run`, which installs any missing Debian package and the Python packages, builds, runs `make test` and then `signoff run` on every configuration in signoff/.

## Run time

One calibration run at tt with the extracted array (iped = 0.635 uA, 1.138 ms of simulated time with the logic in Icarus through d_cosim) took 253 CPU-s for the channel before CF2 (commit 04fbf51) and 269 CPU-s with CF2 (commit 2f02b95), each run beside the other with nothing else on the machine. The calibration deck now factors with KLU and clocks the logic with 50 ns edges (doc/design_notes.md), and 33 such runs with the decks of commit ea57531, at three corners and three pedestals and with eight mismatch samples at each corner, took 183 CPU-s each on average, eight at a time. In CI ea57531 a run of the model bench at one pedestal took 140 to 153 CPU-s of simulation, most of it in the replay of the model's codes on transistors, and a run without a pedestal 41 to 46 CPU-s, with its low-gain line.

`.ci/run` on a fresh clone of commit 65adf40 with an empty HOME, started at a load average of 0.59, passed in 13969 s of CPU time (13853 s user, 115 s system), 232.8 CPU-minutes, and 2112 s (35.2 min) of wall time on 8 cores. Both are over the budget of 190 CPU-minutes and 30 minutes of wall time for all of CI, which is not met and stands in signoff/pending. The drawn cells' own configurations took 13.4 CPU-minutes together, within their 20. The channel ended SIGNOFF OPEN with its one open item listed, and every other configuration SIGNOFF PASS.

| Configuration | Cores | CPU time | Wall time |
|---|---|---|---|
| signoff/enkor.toml (channel) | 5 | 8774 s (8720 s user, 55 s system), 146.2 CPU-minutes | 2070 s |
| signoff/enkor_bank.toml (bank, every row at every corner, with its sequencer's flow and model) | 3 | 4343 s (4302 s user, 41 s system), 72.4 CPU-minutes | 1813 s |
| signoff/dac_array.toml | 1 | 396 s (392 s user, 4 s system), 6.6 CPU-minutes | 444 s |
| signoff/comparator.toml | 1 | 230 s (227 s user, 3 s system), 3.8 CPU-minutes | 261 s |
| signoff/integrator.toml | 1 | 147 s (145 s user, 3 s system), 2.5 CPU-minutes | 166 s |
| signoff/bias.toml | 1 | 32 s (30 s user, 2 s system), 0.5 CPU-minutes | 34 s |
| build and tests | | the rest, about 0.8 CPU-minutes | |

The channel and the bank run side by side on 5 and 3 cores, and the drawn cells' configurations one after another on one more. The run before, CI 7dcd84e, started all six configurations at once on all 8 cores each and took 289 CPU-minutes and 2633 s, with every row met: the load stood at 16 to 17 and every run's CPU time grew with it (doc/design_notes.md). Run alone, one calibration at tt and 0.635 uA took 215 CPU-s with the drawn cells against 200 CPU-s with the schematic cells of commit 913c38e. The last run within the budget was CI a282ef6, before the drawn cells: 167.5 CPU-minutes and 1489 s (the channel 105.7 CPU-minutes in 1466 s, the bank 56.4 in 1172 s, the DAC array 5.1 in 125 s).

Before the drawn cells, a `.ci/run` of commit 50bb6f9, whose bank model compiles through the channel model's build step, gave the same figures in every table in 10443 CPU-s (174.0 CPU-minutes) and 1548 s from a load average of 0.86: the channel 6664 CPU-s in 1523 s, the bank 3431 CPU-s in 1200 s and the DAC array 320 CPU-s in 132 s. The bank's configuration grew by 4.1 CPU-minutes against CI 1ae63a0 with the sequencer's flow, model, logic bench and planted fault. An earlier run of this work with the same configurations, CI 84af493, started beside three of the bank's calibration runs at a load average of 4.44, took 170.8 CPU-minutes and 1876 s, over the 30 minutes of wall time, so CI's figures are taken only from a run on an idle machine. Each corner of `make bank-calibration` took about 1740 CPU-s and 29 minutes of wall time, three at a time (commit 1550643).

Earlier, CI 1ae63a0 took 171.1 CPU-minutes and 1549 s from a load average of 0.50 (the channel 113.1, the bank 52.3 and the DAC array 5.3 CPU-minutes), and a `.ci/run` of commit 8c40c4b, which moves the amplifier and buffer loads of the DAC decks into one subcircuit, gave the same figures in every table in 9899 CPU-s (165.0 CPU-minutes) and 1490 s from a load average of 0.16: the channel 6488 CPU-s in 1468 s, the bank 3075 CPU-s in 1105 s and the DAC array 311 CPU-s in 126 s. CI b447bbe, the run before the last change to the DAC decks, took 169.0 CPU-minutes and 1510 s from a load average of 0.34 (the channel 111.5, the bank 53.5 and the DAC array 3.4 CPU-minutes). The bank's configuration grew from 29.0 CPU-minutes in CI d275f23 because its settling, hold and crosstalk rows now run at every corner. The whole is judged against the architecture's single budget, which replaced the earlier split (channel 120, bank 30). Earlier runs on a busy machine measured the same work 17 % apart (CI d275f23 and 5ba0a79), so the figures above come from a run started on an idle one. The calibration deck limits its time step to 2 us, which the bias's filtered gate line needs (doc/design_notes.md).
