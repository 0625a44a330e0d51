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
                      +-- dac_array <-- VBN, VCAS (bias <-- IBIAS)       |
                             ^ T6..T0 B3..B0 H          CMP_CLK, CMP      |
                             |                                            v
                      level_up x 15  <---- enkor_cal (VDDD) ----> level_down
```

The analog supply VDDA is 3.3 V (3.0 to 3.6 V), the logic supply VDDD is 1.2 V (1.08 to 1.32 V), and VREF is 1.5 V. The DAC has seven thermometer segments of 16 units for the three MSBs and binary groups of 8, 4, 2 and 1 units for the four LSBs. Each 10 nA unit is four 0.6 um x 10 um hv NMOS in series under its own cascode, and a segment is switched at its cascode gates, which a line switch drives to VCAS or to VSSA. A half-LSB cell (H) is switched on after the search, so the truncating search leaves a residual centred on zero.

The channel's datasheet, doc/datasheet.md, is its user guide: pins, operating conditions, the calibration sequence and its timing, the results by corner and the main curves.

## Blocks

| Cell | File | View in the channel | Function |
|---|---|---|---|
| ota | ip/ota.spice | schematic | two-stage Miller OTA, PMOS input pair, rppd nulling resistor, 60 uA |
| integrator | ip/integrator.spice | schematic | ota, 10 pF cap_cmim feedback, hv NMOS reset switch with a charge-cancelling dummy, and CF2 for low gain: four 10 pF units switched at both plates by GH (an hv NMOS at the summing node, a complementary pair at INT) and held at VREF in high gain; port INN at the OTA's inverting gate, joined to the summing node in enkor_core |
| dac_array | ip/dac_array.spice, layout/dac_array.py | drawn and extracted | 127 units and the half-LSB cell, each with its cascode, 645 devices; netlist typed out by tools/gen_dac_array.py |
| dac_switch | ip/dac_switch.spice | schematic | the twelve cascode-gate line switches (inverter, pass device to VCAS, pull-down), 48 devices, typed out by the same script |
| bias | ip/bias.spice | schematic | shared chain from IBIAS: input diode, 20 uA PMOS mirror diode, and the PMOS gate line filtered by about 48 MOhm (six long NMOS in triode) and 100 pF to VDDA, with an NMOS and PMOS bypass closed by BIAS_SETTLE |
| bias_tap | ip/bias_tap.spice | schematic | one column's currents from the bias: the OTA and buffer sinks (5 uA each) and the 2.54 uA PMOS reference feed |
| reference | ip/reference.spice | schematic | the column's own reference diode of 254 unit areas, fed at VBN, and its cascode level VCAS from a quarter of that current, decoupled by 10 pF of cap_cmim |
| comparator | ip/comparator.spice | schematic | hv StrongARM with SR latch, compares INT with VREF |
| buffer | ip/buffer.spice | schematic | PMOS source follower with its n-well on OUT, cascoded current source, 50 uA |
| level_up, level_down | ip/level_up.spice, ip/level_down.spice | schematic | VDDD to VDDA and VDDA to VDDD shifters |
| enkor_column | ip/enkor_column.spice | schematic | one column without the shared bias: integrator, buffer, reference, DAC switch and array, comparator and the level shifters, with estimated wire loads outside the array (COL 150 fF, VBN, VCAS 50 fF each, INT, OUT 100 fF each) |
| enkor_core | ip/enkor_core.spice | schematic | the single channel: one enkor_column with the bias, one tap and the level_up of BIAS_SETTLE |
| enkor_bank | ip/enkor_bank.spice | schematic | eight enkor_columns, the bias with eight taps, and estimated resistance of VSSA, VDDA (20 mOhm) and VREF (10 Ohm) for each 200 um pitch; typed out by tools/gen_bank.py |
| enkor_cal | rtl/enkor_cal.sv | SystemVerilog in Icarus; routed by the kit's stock OpenROAD flow (flow/) | search, code decoder, reset and line sequencing |
| enkor_channel | model/enkor_channel.sv | real-number SystemVerilog | model of enkor_core for system simulation, with its parameters from block simulations at each corner |

The port list of enkor_cal follows the architecture, with one input added. A rising edge of line_start (synchronised to the 200 kHz clock) begins each line after calibration with 2 cycles of reset, so the panel controller changes rows only while RST is held. A search starts only on a synchronised rising edge of cal_start, and RST is held from rst_n until the first trial. The input gain_low and the output g select the gain line by line: g takes the synchronised gain_low at the clock edge that ends the first RST cycle of a line, so G changes only while the feedback capacitors are shorted, and g is low through every search and after rst_n.

## Layout of the DAC array

`make layout` runs layout/dac_array.py, a klayout.db script with the kit's devices, and writes build/layout/dac_array.gds (never committed). The 129 unit cells (127 units and the two stacks of H) and three fill dummies sit in two rows of 66, ringed by dummies to a grid of 4 x 68 cells, 123.95 um x 186.2 um. The units of each thermometer segment and binary group are placed point-symmetric about the centre of the grid, so every line's centroid falls on it and a linear gradient cancels in every segment. A dummy is poly and active that form no transistor, with every piece tied to VSSA, so the layout and the schematic agree device for device. p+ substrate ties run beside every pair of unit columns. VBN, the twelve cascode-gate lines, COL and VSSA run in fixed tracks, and every port is labelled on metal in the top cell.

![DAC array layout](doc/dac_array_layout.png)

The picture is drawn from the built GDS by layout/plot_layout.py (`make layout-png`). signoff checks the cell with the kit's DRC deck and with LVS, and extracts it with capacitance only (1111 coupling capacitors). The project's own script, layout/check_rules.py (`make rules`), measures LU.b (every N+ area outside a well within 20 um of a contacted substrate tie) and the wide-line spacing rules of Metal1 to Metal5 and TopMetal2 on the same GDS, and fails on a violation or on a GDS that it cannot read.

## Model of the channel

model/enkor_channel.sv models enkor_core as its equations: the DAC current is code 0's plus what each line and H add alone, scaled by the array's output conductance where the summing node leaves VREF; INT starts from VREF plus the amplifier's offset and the reset switch's injection step when RST falls, and falls by the net charge over the feedback capacitance (c_f, or c_f_low when g is high), held between the amplifier's rails, beyond which the summing node leaves the virtual ground; the comparator decides on the strobe with its own offset. model/enkor_model_bench.sv puts it beside rtl/enkor_cal.sv with a controller that has the calibration bench's timing, and runs a calibration, the 128-code sweep, a pedestal sweep or one line at a held code.

The model bench (`signoff sim signoff/enkor.toml model`, measure/model.py) simulates the blocks on transistors at the corner being judged: the DAC table with code 0, each of the eleven code lines alone, H alone and the whole codes 63, 64 and 127 (bench/model_dac.sp, with the extracted array), the integrator's offset, reset step, feedback capacitance at both gains and rails (bench/model_integrator.sp), and the comparator's offset (bench/comparator_offset.sp). It writes parameters.txt, which the model reads. Without a pedestal it sweeps the 128 codes (DNL, INL), calibrates the model at every pedestal from 0.2 to 1.2 uA in 1 nA steps (model_residual), and runs one low-gain line at code 64 with H, a 0.635 uA pedestal and a 200 nA signal on the model and on transistors (bench/model_low_gain.sp), whose INT ramps it refers to the input through the model's c_f_low (model_low_gain_agreement). At each of the three pedestals it calibrates the model and replays the model's seven trial codes and its final code on the whole channel on transistors from start-up, with the logic's timing (bench/model_replay.sp), and compares the net integrator current at each strobe and on the first dark line (model_agreement, review finding D2). It shares no results with other benches.

## Logic bench, reset test and flow

bench/logic/enkor_logic_bench.sv is a self-checking bench of enkor_cal around the model (`make logic`, measure/logic.py). It checks RST held from rst_n until the first trial, pedestals across and beyond the DAC's range with cal_range, cal_start held past cal_done and high at reset, line_start at several phases after the search, a second search from running lines and from the end of a search, rst_n during a search, and the gain select (G changing only while RST is high, gain_low changed in mid-line taking effect at the next line, G low through every search and after rst_n, a search started from a low-gain line running at high gain and finding the same code), and prints logic.failures. bench/logic/enkor_cal_reset.sv drives reset with every input unknown and prints logic.unknown_outputs, the outputs still unknown after it.

flow/run_flow.sh runs the kit's stock OpenROAD flow on enkor_cal with the ihp-sg13g2 platform at 200 kHz (flow/config.mk, flow/constraint.sdc), times the routed design with the slow and fast Liberty corners and a 5 % derate (flow/timing.tcl), and prints flow.violations, flow.setup_slack_ns and flow.hold_slack_ns. The routed GDS stays in build/flow; flow/plot_layout.py draws doc/enkor_cal_layout.png from it (`make flow-png`).

## Results

All figures below come from `.ci/run` on a fresh clone of commit ea57531, with an empty HOME, on 2026-12-25 (signoff 1.6c), named CI ea57531 below. Rows marked "model" come from the real-number model with its parameters from block simulations of the same run. The corners are tt (3.3 V, 27 C), slow_cold (ss, wcs passives, 3.0 V, 0 C) and fast_hot (ff, bcs passives, 3.6 V, 70 C). In the benches marked "extracted" the DAC array is simulated from its extraction (build/layout/dac_array.gds of the same commit) and every other cell from its schematic; the rest are schematic only. signoff's own table labels every row "met on the schematic", since it names a run extracted only when no cell in it is a schematic. Every row of the specification is judged with G low (high gain).

| Row | Limit | tt | Worst, where | Status |
|---|---|---|---|---|
| residual | at most 15 nA | 3.40 / 1.74 / 1.87 nA at 0.2 / 0.635 / 1.2 uA | 4.95 nA, slow_cold 1.2 uA | met, extracted array |
| residual_mismatch | at most 15 nA in 8 samples at 0.63 uA | 1.05 to 7.99 nA, codes 63 (3 samples) and 64 (5) | 7.99 nA, sample 7 | met, extracted array |
| signal | 0.8 to 1.2 nA | 0.996 nA at each pedestal | 0.906 nA slow_cold, 1.107 nA fast_hot | met, extracted array |
| signal_tt | 0.9 to 1.1 nA | 0.996 nA at each pedestal | 0.996 nA | met, extracted array |
| noise | at most 0.05 nA rms | 0.0344 nA rms | 0.0353 nA rms, fast_hot | met, extracted array (estimate from .noise) |
| phase_margin | at least 55 deg, every loop | 74.3 deg (reset loop) | 73.1 deg, fast_hot, reset loop | met, extracted array |
| swing | at least 1.5 V (slow_cold only) | not run (the row is at slow_cold) | 1.94 V, slow_cold | met, schematic |
| reset_settling | at most 5 us | 2.71 us | 2.84 us, slow_cold | met, schematic |
| dac_step | 0.5 to 1.5 LSB in each of 30 samples | 0.79 to 1.26 LSB | 1.26 LSB, sample 11 | met, extracted array |
| power | at most 0.75 mW (tt only) | 0.405 mW | 0.405 mW | met, extracted array |
| temperature_drift (stretch) | at most 20 nA | 0.645 nA (code 64 held; net current -1.24 / -1.74 / -2.39 nA at 0 / 27 / 70 C) | 0.645 nA, tt | met, extracted array |
| model_agreement | at most 2 nA | 0.066 / 0.043 / 0.48 nA at 0.2 / 0.635 / 1.2 uA | 0.73 nA, fast_hot 1.2 uA | met, model against extracted array |
| logic_bench | 0 failures | 0 | 0 | met, enkor_cal with the model in Icarus |
| logic_reset | 0 unknown outputs | 0 | 0 | met, enkor_cal in Icarus |
| flow_violations | 0 | 0 | 0 | met, routed enkor_cal |
| flow_setup | at least 0 ns | 3998.2 ns | 3998.2 ns (slow and fast Liberty, 5 % derate) | met, routed enkor_cal |
| flow_hold | at least 0 ns | 0.141 ns | 0.141 ns (slow and fast Liberty, 5 % derate) | met, routed enkor_cal |

The project's own rows of the high-gain channel, in signoff/enkor.toml:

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
| model_superposition (review finding D3) | at most 1 nA | 0.0060 nA | 0.0060 nA, tt | met, model against extracted array |
| model_residual | at most 15 nA, 0.2 to 1.2 uA in 1 nA steps | 4.93 nA | 4.96 nA, fast_hot | met, model |

The project's rows of the low-gain setting (G high), in signoff/enkor.toml:

| Row | Limit | tt | Worst, where | Status |
|---|---|---|---|---|
| gain_ratio | 4.8 to 5.2 | 5.000 | 5.000 at every corner | met, extracted array |
| signal_low (review finding E1) | 160 to 240 nA | 199.2 nA | 181.2 nA slow_cold, 221.3 nA fast_hot | met, extracted array |
| signal_low_tt | 180 to 220 nA (tt only) | 199.2 nA | 199.2 nA | met, extracted array |
| low_full_scale (E1) | at most 0.2 % of the span, 250 nA net | 0.0029 % (0.94 V of OUT) | 0.0051 %, fast_hot (1.04 V) | met, extracted array |
| low_full_scale_negative | at most 0.2 % of the span, -100 nA net | 0.0012 % (0.38 V) | 0.0016 %, slow_cold (0.34 V) | met, extracted array |
| column_peak_low | at most 3.6 V, 500 nA net | 1.80 V | 1.93 V, fast_hot | met, extracted array |
| low_gain_swing | at least 1.5 V (slow_cold only) | not run | 1.96 V, slow_cold | met, schematic |
| low_gain_swing_above_vref | at least 0.35 V (slow_cold only) | not run | 0.62 V, slow_cold | met, schematic |
| reset_settling_low | at most 5 us | 2.73 us | 2.88 us, slow_cold | met, schematic |
| noise_low | at most 0.05 nA rms | 0.0348 nA rms | 0.0355 nA rms, fast_hot | met, extracted array (estimate from .noise) |
| phase margin of the low-gain integrate loop (in phase_margin) | at least 55 deg | 84.7 deg at 0.75 MHz | 84.7 deg, tt | met, extracted array |
| model_low_gain_agreement | at most 2 nA | 0.0073 nA | 0.0093 nA, fast_hot | met, model against extracted array |

The search found codes 20, 64 and 121 at the three pedestals at tt and fast_hot, and 20, 64 and 122 at slow_cold, each with cal_done set and cal_range clear. The model found 20, 64 and 121 at every corner: at slow_cold and 1.2 uA its sixth trial (code 122) leaves -0.035 nA on the model and -0.041 nA on transistors, about 0.4 mV on INT at the strobe, and the two comparators decide apart, so the model's residual there is 4.89 nA against 4.95 nA on transistors. The model's DNL and INL are within 1e-4 LSB at every corner, since the array's mismatch is not in the model; the dac_step row gives it. Over the 30 dac_step samples the mean LSB was 9.80 to 9.90 nA and H was 4.75 to 5.01 nA. At the code step from 0 to 64, VCAS dipped by 46.7 mV at tt (41.8 mV slow_cold, 53.2 mV fast_hot), and VBN settled to within 0.01 % in 13.5 to 13.7 us after IBIAS was switched on (dac_settle bench).

The model bench measured the feedback capacitance at 10.00, 11.00 and 9.01 pF in high gain and 50.01, 55.00 and 45.02 pF in low gain at tt, slow_cold and fast_hot. The gain bench applies its full-scale net currents exactly: it measures the dark net current of the low-gain lines (-1.75, -0.16 and -3.42 nA) and takes it off the pixel current of the lines that follow. At 250 nA INT fell to 0.55 V at tt and 0.45 V at fast_hot, and at -100 nA it rose to 1.88 V at tt and 1.92 V at fast_hot.

The channel ended SIGNOFF OPEN, with its one open item listed in signoff/pending: the planted fault int_switch_nmos_alone (CF2's INT-side plate switch as an NMOS alone) is not caught by low_full_scale_negative, which read 0.0106 % at slow_cold with the fault (0.0010 % at tt and fast_hot), because the -100 nA line does not take INT high enough for the NMOS to fade (doc/design_notes.md). The same patch is caught by low_gain_swing_above_vref (0.301 V against 0.35 V). The other six planted faults were caught. The array alone, in signoff/dac_array.toml, ended SIGNOFF PASS in the same run: DRC clean, LVS matched, the extraction ran, dac_step on the extracted array 0.79 to 1.26 LSB in 30 samples, and its planted layout fault (tests/cases/dac_cascode_wrong_track.patch, one unit's cascode gate on the neighbouring segment's line) was caught by LVS. The cell's area is 23079 um2.

The column's peak comes from the reset that ends a trial in which INT reached its rail, not from start-up.

### Corner crossings

The pairings of process, passives, supply and temperature that CI leaves out were run once outside CI with `make crossings` (crossings/enkor_crossings.toml); doc/crossings.md records every figure with its date and commit. They were run on the channel before CF2 was added and have not been run again since, so the low-gain rows have no figures at the crossings. Every row was met at every crossing: phase margin 72.1 deg or more, reset settling 3.01 us or less, swing 1.93 V or more, noise 0.0353 nA rms or less, boundary_residual 4.95 nA or less, comparator and shifters with no errors and edges within 9.6 ns, and the calibration at 0.63 uA with residual 6.31 nA at slow_hot and 1.46 nA at fast_slowpassive.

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

`make test` builds the logic, the generated netlists and the layout, runs the layout rule script on build/layout/dac_array.gds, and then the tests under tests/: the measurement code (noise, swing, drift) with known answers and garbled inputs, the logic's build and its d_cosim port order, the generated netlists, the logic bench and reset test (tests/test_logic.py), the model bench's helpers and the model itself at nominal parameters (tests/test_model.py), the flow's report parser on known and garbled reports (tests/test_flow_figures.py), the datasheet script's readers (tests/test_datasheet.py), and the layout rule script on small layouts: one that passes, one planted violation of each rule that must fail, and missing or garbled GDS files that must fail. Each of six deliberate logic bugs under tests/cases/ (rst_idle_low, cal_start_level, line_without_start, h_on_second_search, cal_range_unreset, g_follows_gain_low) is applied to a copy and must be caught by the logic bench or the reset test. The known answers that the tests read are kept under tests/cases/ too, in a folder for each test file (tests/cases/flow/final_report.txt for tests/test_flow_figures.py), and a test whose file is missing fails.

signoff runs the channel's planted faults, each a patch applied to a copy: buffer_well_on_vdda (swing), h_on_second_search (logic_bench), cal_range_unreset (logic_reset), switch_t3_on_t2, the T3 line switch driven from the T2 line, which the model's pedestal sweep shows (model_residual), g_follows_gain_low, g taking gain_low at once instead of at a line's reset (logic_bench), and int_switch_nmos_alone, CF2's INT-side plate switch as an NMOS alone, aimed at low_full_scale_negative and at low_gain_swing_above_vref. The array's layout fault dac_cascode_wrong_track is caught by LVS in signoff/dac_array.toml.

Other targets: `make layout` draws the array, `make layout-png` draws its picture, `make rules` runs the project's rule script, `make logic` runs the logic bench and the reset test, `make flow` runs the OpenROAD flow and `make flow-png` draws its picture, `make datasheet` runs the datasheet's benches and draws its curves (doc/datasheet.md), `make signoff` runs the whole sign-off of the channel, `make crossings` runs the corner crossings (outside CI), and `make pending` prints the open items. CI runs `.ci/run`, which installs any missing Debian package and the Python packages, builds, runs `make test` and then `signoff run` on every configuration in signoff/.

## Run time

One calibration run at tt with the extracted array (iped = 0.635 uA, 1.138 ms of simulated time with the logic in Icarus through d_cosim) took 253 CPU-s for the channel before CF2 (commit 04fbf51) and 269 CPU-s with CF2 (commit 2f02b95), each run beside the other with nothing else on the machine. The calibration deck now factors with KLU and clocks the logic with 50 ns edges (doc/design_notes.md), and 33 such runs with the decks of commit ea57531, at three corners and three pedestals and with eight mismatch samples at each corner, took 183 CPU-s each on average, eight at a time. In CI ea57531 a run of the model bench at one pedestal took 140 to 153 CPU-s of simulation, most of it in the replay of the model's codes on transistors, and a run without a pedestal 41 to 46 CPU-s, with its low-gain line.

`.ci/run` on a fresh clone of commit ea57531 with an empty HOME took 6821 s of CPU time (6769 s user, 52 s system), that is 113.7 CPU-minutes against the budget of 190 for all of CI, and 1195 s (19.9 min) of wall time on 8 cores, against 30 minutes. Of that, the channel's configuration (signoff/enkor.toml) took 6608 CPU-s (6566 s user, 42 s system), 110.1 CPU-minutes against its budget of 120, in 1140 s of wall time, and the DAC array's configuration 184 CPU-s in 30 s. The steps that keep the run within the budget, and the changes that were tried and not kept, are in doc/design_notes.md.
