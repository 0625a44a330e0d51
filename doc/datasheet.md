# ENKOR column channel datasheet

ENKOR is one column of an X-ray flat-panel readout chip in IHP SG13G2, built on sg13_hv devices for a 3.3 V analog supply and a 1.2 V logic supply. A current-mediated amorphous-silicon pixel drives the column with a DC pedestal of 0.2 to 1.2 uA and a signal near 1 nA. The channel holds the column at a virtual ground at VREF and integrates the column current on a 10 pF capacitor. An on-chip 7-bit current DAC sinks the pedestal at the summing node, so the integrator sees only the signal and what is left of the pedestal. At power-up the calibration logic enkor_cal trims the DAC by a successive-approximation search during a dark read, from the sign of the integrator's ramp.

The IP is made of two blocks. enkor_core is the analog channel on VDDA, with the integrator, the output buffer, the DAC array and its bias, the comparator and the level shifters. enkor_cal is the synthesised logic on VDDD, which sequences the search, the reset of the integrator and the lines.

## Normal operation

The pixel's current flows into COL. The integrator's amplifier holds COL at VREF (1.5 V), and the DAC sinks a current set by its code from the same node. The difference charges the 10 pF feedback capacitor, so INT ramps down by about 0.1 V per ms for every nA that the pixel delivers beyond the DAC current. OUT follows INT through a PMOS source follower and sits about 0.8 V above it (OUT is 2.28 V at INT = VREF at slow_cold in the swing bench, signoff sim at commit 7a6db79). You read a line by sampling OUT twice while RST is low and taking the difference.

The DAC has 127 units of 10 nA. The three MSBs drive seven thermometer segments of 16 units (T0 to T6), the four LSBs drive binary groups of 8, 4, 2 and 1 units (B3 to B0), and a half-LSB cell (H) is switched on after the search. The search truncates, so H centres the residual pedestal on zero. The residual after calibration is at most 15 nA at every corner.

Each line starts with 2 clock cycles of reset, during which the panel controller changes rows. With a 200 kHz clock and 5 kHz lines, a line is 40 cycles long, and the integrator integrates for the 38 cycles after the reset.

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
| cmp | input | VDDD | Comparator decision, from CMP |
| rst | output | VDDD | Integrator reset, to RST |
| cmp_clk | output | VDDD | Comparator strobe, to CMP_CLK |
| t[6:0] | output | VDDD | Thermometer segments, to T6 to T0 |
| b[3:0] | output | VDDD | Binary groups, to B3 to B0 |
| h | output | VDDD | Half-LSB cell, to H |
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

Power up VDDD first, and release rst_n once VDDD and the clock are up. enkor_cal holds RST high from rst_n until the first trial, so the pedestal cannot rail INT and charge the column past the device rating. Bring up VDDA, VREF and IBIAS, and raise cal_start at least 100 us after all three are in range, because the DAC's gate line must settle before the first decision. Select a dark row for the whole search.

The search begins 2 to 3 clock cycles after the rising edge of cal_start. It tries the seven bits from the MSB down, one trial each. A trial holds RST high for 2 cycles with the trial code applied, integrates, and strobes the comparator in its last cycle. If INT ended below VREF, the pedestal is larger than the DAC current and the bit is kept. After the seventh trial enkor_cal switches H on and sets cal_done, and it sets cal_range as well if the code is 0 or 127. RST stays high until the first line.

Only a rising edge of cal_start counts. You can hold cal_start high past cal_done without starting a second search, and a level that is already high when rst_n is released starts nothing. A new rising edge starts a new search at any time and clears cal_done.

After cal_done, every synchronised rising edge of line_start begins a line. RST is held for 2 cycles, and the channel integrates until the next edge. Change the panel's rows only while RST is high. line_start is ignored during the search.

| Step | Signals | Timing at 200 kHz |
|---|---|---|
| Reset | rst_n low, RST held high | until the first trial |
| Start | rising edge of cal_start | at least 100 us after VDDA, VREF and IBIAS are in range, high for at least 2 cycles |
| Synchronisation | cal_start to the first trial | 2 to 3 cycles |
| Trial, 7 times | RST high, then integrate, then CMP_CLK high | 22 cycles (110 us) each, RST high for cycles 1 and 2, CMP_CLK high for cycle 22 |
| End of search | H on, cal_done, cal_range | at the edge that ends the seventh trial, 154 cycles (770 us) after the first |
| Line | rising edge of line_start | 2 to 3 cycles to the line, then RST high for 2 cycles, then integration |
| Line period | line_start | 40 cycles (200 us) at 5 kHz |

## Results

The figures come from `.ci/run` on a fresh clone of commit 94a1f01 with signoff 1.6c, named CI 94a1f01 below, unless a row names another run. In the source column, "extracted array" means a transistor simulation of the schematic cells with the DAC array from its extraction, and "schematic" means that every cell came from its schematic. tt gives the figure at the typical corner and the worst column gives the worst figure of the three corners or samples, with where it was found.

| Row | Limit | tt | Worst, where | Source | Run | Status |
|---|---|---|---|---|---|---|
| residual | at most 15 nA | 3.40 / 1.74 / 1.87 nA at 0.2 / 0.635 / 1.2 uA | 4.95 nA, slow_cold 1.2 uA | extracted array | CI 94a1f01 | met |
| residual_mismatch | at most 15 nA in 8 samples at 0.63 uA | 3.30 to 7.32 nA, codes 63 (2 samples) and 64 (6) | 7.32 nA, sample 7 | extracted array | CI 94a1f01 | met |
| signal | 0.8 to 1.2 nA | 0.996 nA at each pedestal | 0.906 nA slow_cold, 1.107 nA fast_hot | extracted array | CI 94a1f01 | met |
| signal_tt | 0.9 to 1.1 nA | 0.996 nA at each pedestal | 0.996 nA | extracted array | CI 94a1f01 | met |
| noise | at most 0.05 nA rms, 50 Hz to 2.5 kHz | 0.0344 nA rms | 0.0353 nA rms, fast_hot | extracted array, estimate from .noise | CI 94a1f01 | met |
| phase_margin | at least 55 deg | 74.4 deg | 73.1 deg, fast_hot | extracted array | CI 94a1f01 | met |
| swing | at least 1.5 V, slow_cold only | not run | 1.94 V, slow_cold | schematic | CI 94a1f01 | met |
| reset_settling | at most 5 us | 2.71 us | 2.84 us, slow_cold | schematic | CI 94a1f01 | met |
| dac_step | 0.5 to 1.5 LSB in each of 30 samples | 0.79 to 1.26 LSB | 1.26 LSB, sample 11 | extracted array | CI 94a1f01 | met |
| power | at most 0.75 mW, tt only | 0.405 mW | 0.405 mW | extracted array | CI 94a1f01 | met |
| temperature_drift (stretch) | at most 20 nA | 0.645 nA, code 64 held | 0.645 nA, tt | extracted array | CI 94a1f01 | met |
| column_peak | at most 3.6 V | 2.08 / 2.23 / 2.89 V | 2.99 V, fast_hot 1.2 uA | extracted array | CI 94a1f01 | met |
| boundary_residual | at most 13.35 nA in each of 30 samples | 4.75 to 8.14 nA | 8.14 nA, sample 18 | extracted array | CI 94a1f01 | met |
| code_settle | at most 0.5 nA | 0.0004 nA | 0.0015 nA, fast_hot | extracted array | CI 94a1f01 | met |
| comparator_rails | 0 wrong decisions | 0 | 0 | schematic | CI 94a1f01 | met |
| comparator_offset | within -12 to 12 mV, mean and 3 sigma of 30 samples | -8.53 to 8.89 mV | 8.89 mV | schematic | CI 94a1f01 | met |
| shifter_levels | 0 misses | 0 | 0 | schematic | CI 94a1f01 | met |
| shifter_up_edge | at most 20 ns | 6.71 ns | 8.49 ns, slow_cold | schematic | CI 94a1f01 | met |
| shifter_down_delay | at most 20 ns | 4.48 ns | 4.87 ns, slow_cold | schematic | CI 94a1f01 | met |
| model_agreement | at most 2 nA | not in the run | | model against extracted array | | pending |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | not in the run | | logic in Icarus | | see below |
| flow_violations, flow_setup, flow_hold | 0, slack at least 0 | not in the run | | routed logic | | see below |

In the same run the search found codes 20, 64 and 121 at the three pedestals at tt and fast_hot, and 20, 64 and 122 at slow_cold, each with cal_done set and cal_range clear. Over the 30 dac_step samples the mean LSB was 9.80 to 9.90 nA and H was 4.75 to 5.01 nA. The DAC array is 123.95 um x 186.2 um (23079 um2).

## Curves

The curves are drawn by `make datasheet`, which runs the benches with `signoff sim` into build/datasheet and draws the pictures from their data. `python3 tools/datasheet.py --plot-only` redraws them without simulating. Under each picture you find its source and the commit at which its run was made.

![DAC transfer and DNL](datasheet_dac.png)

DAC transfer with H off and its DNL, from the model with its block parameters from the model bench at tt, slow_cold and fast_hot (make datasheet run).

![Residual against pedestal](datasheet_residual.png)

Residual after calibration against the pedestal in 1 nA steps, from the model at tt, slow_cold and fast_hot (make datasheet run).

![Loop gain](datasheet_loop_gain.png)

Loop gain of the integrate and reset loops at tt, from the schematic with the extracted DAC array (stability bench, make datasheet run).

![Input noise density](datasheet_noise.png)

Input-referred noise density at tt with the DAC at full scale, an estimate from .noise on the schematic with the extracted DAC array (noise bench, make datasheet run).

![Output linearity](datasheet_linearity.png)

OUT against INT and its deviation from the straight-line fit over the linear window at slow_cold, from the schematic (swing bench, make datasheet run).

![Calibration waveform](datasheet_calibration.png)

INT, OUT, COL, RST and the code through power-up, the search and the first lines at tt with a pedestal of 0.635 uA, from transistors with the extracted DAC array and enkor_cal in Icarus (calibration bench, make datasheet run).

![Model against transistors](datasheet_agreement.png)

Net integrator current of the model against the transistors at the seven strobes and the first dark line, at every pedestal and corner of the model bench (make datasheet run).

## Open and missed rows

No row of the CI run 94a1f01 was missed. The project's list of open items (`make pending`) holds model_agreement, which stays pending until the model bench lands, and the parts of the specification not yet built, which are the real-number model, a planted circuit fault that moves a figure of the model, and this datasheet. The model rows and the logic and flow rows were not part of the run of 94a1f01, so no figure of theirs is given here.
