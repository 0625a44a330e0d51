# ENKOR column channel datasheet

ENKOR is one column of an X-ray flat-panel readout chip in IHP SG13G2, built on sg13_hv devices for a 3.3 V analog supply and a 1.2 V logic supply. A current-mediated amorphous-silicon pixel drives the column with a DC pedestal of 0.2 to 1.2 uA and a signal near 1 nA. The channel holds the column at a virtual ground at VREF and integrates the column current on a 10 pF capacitor. An on-chip 7-bit current DAC sinks the pedestal at the summing node, so the integrator sees only the signal and what is left of the pedestal. At power-up the calibration logic enkor_cal trims the DAC by a successive-approximation search during a dark read, from the sign of the integrator's ramp. For radiography, where the signal reaches a few hundred nanoamps, a low-gain setting adds 40 pF beside the 10 pF feedback capacitor.

The IP is made of two blocks. enkor_core is the analog channel on VDDA, with the integrator, the output buffer, the DAC array and its bias, the comparator and the level shifters. enkor_cal is the synthesised logic on VDDD, which sequences the search, the reset of the integrator and the lines.

## Normal operation

The pixel's current flows into COL. The integrator's amplifier holds COL at VREF (1.5 V), and the DAC sinks a current set by its code from the same node. The difference charges the 10 pF feedback capacitor, so INT ramps down by about 0.1 V per ms for every nA that the pixel delivers beyond the DAC current. OUT follows INT through a PMOS source follower and sits about 0.8 V above it (OUT is 2.28 V at INT = VREF at slow_cold on the schematic, swing bench in the `make datasheet` run of commit f682632). You read a line by sampling OUT twice while RST is low and taking the difference.

The DAC has 127 units of 10 nA. The three MSBs drive seven thermometer segments of 16 units (T0 to T6), the four LSBs drive binary groups of 8, 4, 2 and 1 units (B3 to B0), and a half-LSB cell (H) is switched on after the search. The search truncates, so H centres the residual pedestal on zero. The residual after calibration is at most 15 nA at every corner.

Each line starts with 2 clock cycles of reset, during which the panel controller changes rows. With a 200 kHz clock and 5 kHz lines, a line is 40 cycles long, and the integrator integrates for the 38 cycles after the reset.

### Low gain for radiography

At 10 pF the integrator holds about 65 nA of net current over a 38-cycle line. For radiography exposures you select low gain, which switches CF2, four more units of the 10 pF capacitor's geometry, beside the feedback capacitor. The feedback capacitance is then 50 pF, and INT ramps five times slower for the same current. Because CF and CF2 are units of one geometry, the gain ratio is set by drawing and stays near 5 at every corner, while the capacitance itself moves by about 10 % with the process (45 to 55 pF).

In low gain the channel integrates 250 nA of net current over a whole line with OUT straight within 0.2 % of its span, and -100 nA the other way, which drives INT above VREF. A pixel whose exposure lowers its current can therefore be read up to 100 nA below its dark level. Twice full scale (500 nA) rails INT, and the column then stays below 3.6 V.

In high gain both plates of CF2 are held at VREF, so the capacitor holds no charge and loads neither the summing node nor INT, and every figure of the high-gain channel is unchanged. The gain is set per line with enkor_cal's gain_low input (see Calibration). The search always runs at high gain, where a decision offset costs a fifth of the current.

## Pins

enkor_core:

| Pin | Direction | Domain | Function |
|---|---|---|---|
| COL | input | VDDA | Column from the pixel, held at VREF. The pedestal and the signal flow in here, and the DAC sinks the pedestal |
| OUT | output | VDDA | Integrator output through the PMOS source follower (50 uA), for a load of 10 pF |
| VREF | input | VDDA | 1.5 V reference of the virtual ground and the comparator, decoupled by 5 pF on chip |
| IBIAS | input | VDDA | 10 uA bias current into the pin, for the amplifier, the buffer and the DAC reference |
| RST | input | VDDD | Integrator reset, asserted high |
| CMP_CLK | input | VDDD | Comparator strobe, on the rising edge |
| CMP | output | VDDD | Comparator decision, high when INT is below VREF at the strobe |
| T6 to T0 | input | VDDD | Thermometer segments of the DAC, 16 units each |
| B3 to B0 | input | VDDD | Binary groups of the DAC, 8, 4, 2 and 1 units |
| H | input | VDDD | Half-LSB cell of the DAC |
| G | input | VDDD | Low gain, asserted high: CF2 beside the feedback capacitor. Change it only while RST is high |
| BIAS_SETTLE | input | VDDD | Closes the bypass of the filter on the DAC's shared gate line while high. Drive it from enkor_cal's bias_settle |
| VDDA | supply | | Analog supply, 3.3 V |
| VDDD | supply | | Logic supply of the level shifters, 1.2 V |
| VSSA | ground | | Common ground of both domains |

enkor_cal:

| Pin | Direction | Domain | Function |
|---|---|---|---|
| clk | input | VDDD | 200 kHz clock |
| rst_n | input | VDDD | Reset, asserted low, released on a clock edge |
| cal_start | input | VDDD | A synchronised rising edge starts a search |
| line_start | input | VDDD | A synchronised rising edge starts a line after the search |
| gain_low | input | VDDD | Low gain for the following lines, asserted high, synchronised and sampled once a line |
| cmp | input | VDDD | Comparator decision, from CMP |
| rst | output | VDDD | Integrator reset, to RST |
| cmp_clk | output | VDDD | Comparator strobe, to CMP_CLK |
| t[6:0] | output | VDDD | Thermometer segments, to T6 to T0 |
| b[3:0] | output | VDDD | Binary groups, to B3 to B0 |
| h | output | VDDD | Half-LSB cell, to H |
| g | output | VDDD | Gain select, to G. Changes only while rst is high, and is low through a search and after rst_n |
| bias_settle | output | VDDD | Bypass of the gate-line filter, to BIAS_SETTLE. High from rst_n until the clock edge that starts the first trial of the first search, and low after it until the next rst_n |
| code[6:0] | output | VDDD | DAC code, the trial code during the search and the found code after it |
| cal_done | output | VDDD | Set when the search has finished, cleared by the next search |
| cal_range | output | VDDD | Set with cal_done when the search ended at code 0 or 127, so the pedestal may lie outside the DAC's range |

## Operating conditions

| Quantity | Minimum | Typical | Maximum | Unit |
|---|---|---|---|---|
| VDDA | 3.0 | 3.3 | 3.6 | V |
| VDDD | 1.08 | 1.2 | 1.32 | V |
| Temperature | 0 | 27 | 70 | C |
| IBIAS | | 10 | | uA |
| VREF | | 1.5 | | V |
| Clock | | 200 | | kHz |
| Line rate | | 5 | | kHz |
| Pixel pedestal | 0.2 | | 1.2 | uA |
| Pixel signal | | 1 | | nA |
| Column capacitance, series resistance | | 20 pF, 5 kOhm | | |
| Load on OUT | | 10 | | pF |

The results below are given at three corners.

| Corner | Process | Passives | VDDA | VDDD | Temperature |
|---|---|---|---|---|---|
| tt | tt | typical | 3.3 V | 1.2 V | 27 C |
| slow_cold | ss | wcs | 3.0 V | 1.08 V | 0 C |
| fast_hot | ff | bcs | 3.6 V | 1.32 V | 70 C |

## Calibration

Power up VDDD first, and release rst_n once VDDD and the clock are up. enkor_cal holds RST high from rst_n until the first trial, so the pedestal cannot rail INT and charge the column past the device rating. Bring up VDDA, VREF and IBIAS, and raise cal_start at least 100 us after all three are in range, because the DAC's gate line must settle before the first decision. enkor_cal holds bias_settle high over the same time, which closes the bypass of the gate line's filter, and opens it at the first trial. The filter then holds the line, with a time constant of about 5 ms, for as long as the channel runs. Select a dark row for the whole search.

The search begins 2 to 3 clock cycles after the rising edge of cal_start. It tries the seven bits from the MSB down, one trial each. A trial holds RST high for 2 cycles with the trial code applied, integrates, and strobes the comparator in its last cycle. If INT ended below VREF, the pedestal is larger than the DAC current and the bit is kept. After the seventh trial enkor_cal switches H on and sets cal_done, and it sets cal_range as well if the code is 0 or 127. RST stays high until the first line.

Only a rising edge of cal_start counts. You can hold cal_start high past cal_done without starting a second search, and a level that is already high when rst_n is released starts nothing. A new rising edge starts a new search at any time and clears cal_done. After VDDA, VREF or IBIAS has been off while VDDD stayed up, assert rst_n and release it before they return, and then follow the power-up sequence, because only rst_n raises bias_settle. A search that cal_start alone starts after such a loss fails, because the gate line then recovers through its filter and not through the bypass.

After cal_done, every synchronised rising edge of line_start begins a line. RST is held for 2 cycles, and the channel integrates until the next edge. Change the panel's rows only while RST is high. line_start is ignored during the search.

gain_low selects the gain of a line. It enters a two-flop synchroniser and is sampled once a line, at the clock edge after the one at which line_start is first seen high. Set it with or before the rising edge of line_start and hold it for at least two clock periods (10 us) after that edge. enkor_cal changes g on the clock edge that ends the first of the line's two RST cycles, so G always switches while the feedback capacitors are shorted, with RST high for a whole cycle on either side of the edge. A change of gain_low later in a line takes effect at the next line. A search always runs at high gain: g falls one cycle into the first trial and stays low through the search and until the first line after it. g is low after rst_n. Note that rst_n asserted in a low-gain line while RST is low clears g in the same event that raises RST, so G then falls without a cycle of RST before it. The charge that this moves is cleared by the reset that follows.

| Step | Signals | Timing at 200 kHz |
|---|---|---|
| Reset | rst_n low, RST held high | until the first trial |
| Start | rising edge of cal_start | at least 100 us after VDDA, VREF and IBIAS are in range, with rst_n released before they came up, high for at least 2 cycles |
| Synchronisation | cal_start to the first trial | 2 to 3 cycles |
| Trial, 7 times | RST high, then integrate, then CMP_CLK high | 22 cycles (110 us) each, RST high for cycles 1 and 2, CMP_CLK high for cycle 22 |
| End of search | H on, cal_done, cal_range | at the edge that ends the seventh trial, 154 cycles (770 us) after the first |
| Line | rising edge of line_start | 2 to 3 cycles to the line, then RST high for 2 cycles, then integration |
| Line period | line_start | 40 cycles (200 us) at 5 kHz |
| Gain of a line | gain_low, sampled once a line | set before line_start and held 2 cycles; g changes at the end of the line's first RST cycle |

## Bank of eight columns

enkor_bank holds eight columns (enkor_column) and one bias. Each column is the single channel without the shared bias. It makes its own VBN in a reference diode of 254 unit areas, fed by a current from the bias, and its own VCAS from a quarter of that current, both against its own VSSA, so a drop along the bank moves the diode and the units alike. The bias holds the IBIAS input, a 20 uA PMOS mirror diode and one tap a column, with the OTA and buffer sinks (5 uA each) and the 2.54 uA PMOS feed. The taps sit in the bias, so the column currents, not the gate line, run along the bank. The shared PMOS gate line is filtered by about 48 MOhm and 100 pF to VDDA, a corner near 33 Hz, so the noise of the chain from IBIAS reaches the columns only below the band. Its bypass is closed while BIAS_SETTLE is high, so the line settles in the start-up wait. enkor_core is one column with the same bias and one tap. The columns share VREF through one pin and its 1 kOhm source, so a column's amplifier must not drag it: with INT at its lower rail and its COL charging, the amplifier's first stage would leave saturation and its input device on VREF would couple the COL ramp into VREF, about 8 nA a column. A PMOS from that stage's output to VSSA, its gate on the first stage's load diode, clamps the output about a threshold above the diode once INT rails low, which keeps the device in saturation.

RST, CMP_CLK, H and G are shared, so the eight columns search in step, each with its own code lines and comparator output. The start-up is that of the channel: BIAS_SETTLE high from reset until the first trial, at least 100 us after VDDA, VREF and IBIAS are in range.

| Pin | Direction | Domain | Function |
|---|---|---|---|
| COL0 to COL7 | input | VDDA | Columns, as COL of the channel |
| OUT0 to OUT7 | output | VDDA | Integrator outputs, as OUT |
| VREF | input | VDDA | 1.5 V reference of every column, decoupled by 5 pF in each |
| IBIAS | input | VDDA | 10 uA bias current of the whole bank |
| RST, CMP_CLK, H, G | input | VDDD | Shared by the eight columns, as on the channel |
| CMP0 to CMP7 | output | VDDD | Each column's comparator decision |
| T6_k to T0_k, B3_k to B0_k | input | VDDD | DAC code of column k, for k from 0 to 7 |
| BIAS_SETTLE | input | VDDD | Closes the filter's bypass while high |
| VDDA, VDDD, VSSA | supply | | As on the channel. The bias sits at the pad end, beside column 0 |

### Calibration of the bank

enkor_bank_cal is the bank's sequencer, enkor_cal with eight columns. It runs the channel's calibration sequence and timing (see Calibration) for all eight columns at once, from one clock, one cal_start and one line_start. Every trial applies each column's own trial code on the same clock edge that raises RST, and one CMP_CLK strobe samples the eight comparators together. Each column keeps or drops its trial bit on its own CMP, so each column finds its own code in the same 154 cycles (770 us) as the channel, whatever its neighbours' pedestals. At the end of the search H rises for every column, cal_done rises once, and cal_range is set for each column whose search ended at code 127 with every decision 1 or at code 0 with every decision 0. A column out of range beside columns in range leaves them unchanged. A later rising edge of cal_start searches all eight columns again, and rst_n stops a search in every column and clears every code. Keep the dark row selected in every column for the whole search.

| Pin | Direction | Function |
|---|---|---|
| clk, rst_n, cal_start, line_start, gain_low | input | As on enkor_cal, shared by the eight columns |
| cmp[7:0] | input | CMP of each column, bit k from column k |
| rst, cmp_clk, h, g, bias_settle | output | Shared, to RST, CMP_CLK, H, G and BIAS_SETTLE of enkor_bank |
| t[55:0], b[31:0] | output | Code lines, t[7k+6:7k] to T6_k to T0_k and b[4k+3:4k] to B3_k to B0_k |
| code[55:0] | output | Code of each column, code[7k+6:7k] for column k |
| cal_done | output | The search of every column has ended |
| cal_range[7:0] | output | Column k's search ended at code 0 or 127 |

Note that ngspice renames a node of an instance line from the 100th node on whose name is also a parameter's, so in a deck the logic supply's node must not be named after the vddd parameter (the bank's benches name it vdd_logic).

The bank's schematic carries an estimated 20 mOhm of VSSA and of VDDA and 10 Ohm of VREF for each 200 um pitch, which stay until the assembled bank is extracted with resistance. Its rows are the project's own, in signoff/enkor_bank.toml, at every corner. The settling and leakage benches simulate the bank's DAC path (the bias, the eight taps, and each column's reference, switches and array, with each column's amplifier held in reset and its buffer on the taps' sinks, and ideal rails), the noise and crosstalk benches the whole bank.

Results of the bank by corner (CI 65adf40, see Results), every row at every corner:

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

The whole bank calibrated on transistors (`make bank-calibration`, bench/bank_calibration.sp, run at commit 1550643 on 2026-12-26, the bank's schematic with its extracted DAC arrays, doc/bank.md), with the pedestals of the model row spread from 0.2 to 1.2 uA over the eight columns:

| Corner | Codes, columns 0 to 7 | Worst residual | Signal | Highest COL | Codes apart from the model's |
|---|---|---|---|---|---|
| tt | 20, 78, 34, 92, 49, 107, 63, 121 | 3.52 nA | 0.996 nA | 2.90 V | none |
| slow_cold | 20, 78, 34, 93, 49, 107, 64, 122 | 6.87 nA | 0.906 nA | 2.81 V | columns 3, 6, 7, one code above |
| fast_hot | 20, 78, 34, 92, 49, 107, 63, 121 | 6.19 nA | 1.107 nA | 2.99 V | columns 1 and 5, one code above |

Every column ended its search with cal_done and no cal_range. The five codes apart from the model's each come from one trial whose net current the model put 0.52 to 1.95 nA on the other side, all towards a larger pedestal (doc/bank.md). The signal is the same in every column of a corner and follows the corner's feedback capacitance, as on the channel.

![Bank noise density](datasheet_bank_noise.png)

Input noise density of column 7, the farthest from the pads, with every DAC at full scale, split into the part common to all eight columns (the shared bias and the bench's IBIAS and VREF sources), the column's own part and the part from the seven other columns (bank_noise bench at tt, estimate from .noise, extracted arrays, CI 1c1a21f, before the amplifier's clamp; the bank's noise rows read the same to three digits in CI 1ae63a0). The common part is mostly the thermal noise of the filter's resistor, which the filter's capacitor shapes, and it falls with frequency above the corner.

## Cells and layout

The channel's and the bank's cells, with the view that the results below simulate. Drawn cells are built by their klayout.db scripts (`make layout`), checked by the kit's DRC deck and by LVS, and extracted with capacitance only; sizes are printed by each script and areas are signoff's.

| Cell | View | Width x height | Area |
|---|---|---|---|
| integrator (with the ota) | drawn and extracted; in the bank's configuration on its schematic (see Open and missed rows) | 191.70 x 439.00 um | 84156 um2 |
| dac_array | drawn and extracted | 123.95 x 103.00 um | 12767 um2 |
| reference | drawn and extracted, parallel fingers merged | 188.22 x 231.78 um | 43626 um2 |
| comparator | drawn and extracted | 15.62 x 36.28 um | 567 um2 |
| bias (one a bank) | drawn and extracted, parallel fingers merged | 176.90 x 393.65 um | 69637 um2 |
| bias_tap (one a column) | drawn and extracted | 54.60 x 176.40 um | 9631 um2 |
| buffer, dac_switch, level_up, level_down | schematic | not drawn | |
| enkor_cal, enkor_bank_cal | routed by the kit's stock OpenROAD flow | see Curves | |

Each drawn cell fits the 200 um pitch of a chest panel's column. The pictures below are drawn from the built GDS (`make layout-png`); the DAC array's stands under Curves.

![Integrator layout](integrator_layout.png)
![Reference layout](reference_layout.png)
![Comparator layout](comparator_layout.png)
![Bias layout](bias_layout.png)
![Bias tap layout](bias_tap_layout.png)

## Behavioural model

model/enkor_channel.sv is a real-number SystemVerilog model of enkor_core for system simulation with enkor_cal in Icarus or any simulator with `real` ports. It takes the column current (`i_column`, A, into the summing node) and the logic's rst, cmp_clk, t, b, h and g, and gives cmp, the DAC current, the net current, INT and the summing node. It follows the channel's equations:

- The DAC current is the current of code 0 plus, for each line that is on, the current of that line alone less that of code 0, and the same for H, all scaled by (1 + g_dac_rel (V_sum - VREF)) for the array's output conductance.
- While RST is high, INT and the summing node sit at VREF plus the amplifier's offset. When RST falls, INT starts from there plus the reset switch's injection step, and then falls by the charge of the net current over the feedback capacitance, c_f with g low and c_f_low with g high. INT is held between the amplifier's rails; beyond them the summing node leaves the virtual ground and the charge lies on the column and the feedback capacitor together.
- On a rising edge of cmp_clk, cmp becomes 1 when INT is below VREF plus the comparator's offset.

Its parameters are read with `load_parameters(path)` from lines of the form `name value`: i_zero, i_line0 to i_line10 (T6 to T0, B3 to B0), i_half, g_dac_rel, c_f, c_f_low, c_column, v_ref, v_os_ota, v_reset_step, v_os_cmp, v_int_min and v_int_max. An unknown name stops the simulation. The array's output conductance is taken as linear, as the model bench measures it at code 127 between 1.5 and 2.5 V on COL (333 ppm/V at tt). Above about 2.5 V it grows (939 ppm/V on average from 1.5 to 2.785 V), so where a first trial at 1.2 uA rails INT and lifts COL to about 2.8 V, the model's DAC current is about 0.5 nA low. That trial's decision is never close, and it is the worst of model_agreement. The model bench (measure/model.py) writes this file as parameters.txt at each corner from simulations of the blocks on transistors. The model holds no noise, no mismatch and no settling: a decision whose net current is within about 0.1 nA of zero may go the other way on transistors (see the results).

The bank's model, model/enkor_bank_model_bench.sv, puts eight of these models beside enkor_bank_cal, all with the parameter file of one corner, and calibrates them at once with the channel's timing. The bank's model bench (measure/bank_model.py) takes the parameters from the same block simulations as the channel's model bench, at the corner being judged, so the eight columns differ only in their pedestals. It holds no crosstalk between the columns, and on transistors the whole bank decided five of its 112 trials at slow_cold and fast_hot the other way (doc/bank.md).

## Results

The figures come from `.ci/run` on a fresh clone of commit 65adf40 with an empty HOME on 2026-12-26 (signoff 1.6c), started with a load average of 0.59 and named CI 65adf40 below. Every row ran at every corner of its configuration. The tables are typed out from the run's report by tools/results_table.py. "extracted cells" means a transistor simulation with every drawn cell that the bench includes (the DAC array, integrator, comparator, bias, tap and reference) from its extraction, and the buffer, DAC switch and level shifters from their schematics; "extracted integrator" and "extracted comparator" name the one drawn cell of a bench; "integrator schematic" marks the bank's benches, which take the integrator from its schematic (see Open and missed rows); "schematic" means that every cell came from its schematic, and "model" the real-number model with its parameters from block simulations of the same run. signoff's own table labels every transistor row "met on the schematic", since it names a run extracted only when no cell in it is a schematic. The corners are tt (3.3 V, 27 C), slow_cold (ss, wcs passives, 3.0 V, 0 C) and fast_hot (ff, bcs passives, 3.6 V, 70 C). The comparator's offset, 11.87 mV at tt as mean and three sigma of 30 samples on the extracted comparator against 12 mV, and the integrator's phase margin, 72.61 deg at worst on the extracted integrator alone, come from the drawn cells' own configurations of the same run.

The channel:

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

## Curves

The curves are drawn by `make datasheet`, which runs the benches with `signoff sim` into build/datasheet and draws the pictures from their data with tools/datasheet.py (matplotlib). `python3 tools/datasheet.py --plot-only` redraws them without simulating. Under each picture you find its source and the commit of its run. The channel's pictures below were drawn from the run of commit f682632, before the bias was split for the bank and its gate line filtered, so their figures differ a little from the results above, which come from the later run that they name. The bank's noise curve comes from its own run, named under it.

![DAC transfer and DNL](datasheet_dac.png)

DAC transfer with H off and its DNL, from the model, with its line currents from the model bench's simulation of the extracted array at tt, slow_cold and fast_hot. The array's mismatch is not in this curve; the dac_step row gives it.

![Residual against pedestal](datasheet_residual.png)

Residual after calibration against the pedestal in 1 nA steps, from the model at tt, slow_cold and fast_hot.

![Model against transistors](datasheet_agreement.png)

Net integrator current of the model against the transistors (extracted array) at the seven strobes and on the first dark line, at every pedestal and corner of the model bench.

![Loop gain](datasheet_loop_gain.png)

Loop gain of the integrate loop at both gains and of the reset loop at tt, from the schematic with the extracted DAC array (stability bench).

![Output against integrated charge](datasheet_gain.png)

OUT against the charge integrated since the release of RST, over whole 38-cycle lines at high and low gain at tt, from the schematic with the extracted DAC array (gain bench). The slope is about 0.1 V/pC at high gain and 0.02 V/pC at low gain. The signal lines' net currents include the dark current that the bench measured, and the full-scale lines' net currents are set to 250 nA and -100 nA.

![Input noise density](datasheet_noise.png)

Input-referred noise density at tt with the DAC at full scale, an estimate from .noise on the schematic with the extracted DAC array (noise bench).

![Output linearity](datasheet_linearity.png)

OUT against INT and its deviation from the straight-line fit over the linear window at slow_cold, from the schematic (swing bench).

![Calibration waveform](datasheet_calibration.png)

INT, OUT, COL, RST and the code through power-up, the search and the first line at tt with a pedestal of 0.635 uA, from transistors with the extracted DAC array and enkor_cal in Icarus (calibration bench).

![DAC array layout](dac_array_layout.png)

The drawn DAC array, from build/layout/dac_array.gds (layout/plot_layout.py).

![enkor_cal routed](enkor_cal_layout.png)

enkor_cal with gain_low and g, routed by the kit's stock OpenROAD flow (flow/plot_layout.py, from the GDS of the flow run of commit 18450f6).

## Open and missed rows

The open items are listed in signoff/pending. In CI 65adf40 every row of the channel, of the bank and of the drawn cells' own configurations was met at every corner, with one simulator shunt of 1 POhm in every run. The planted fault int_switch_nmos_alone (not caught by low_full_scale_negative, caught on low_gain_swing_above_vref) stays open. Two items are not met: the bank's configuration takes the integrator from its schematic, because with its extraction the bank's crosstalk read 0.068 nA at tt and 0.09 nA at fast_hot against 0.05 nA and the bank's noise deck found no operating point at fast_hot; and the whole run took 232.8 CPU-minutes and 35.2 minutes of wall time against 190 and 30. The bank's calibration on transistors runs outside CI (`make bank-calibration`); its last run, before the drawn cells, met the 15 nA at every corner in every column (doc/bank.md).
