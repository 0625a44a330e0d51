# Corner crossings

The three corners of CI pair slow transistors with cold, low supply and slow passives, and fast transistors with hot, high supply and fast passives. The crossings below are the pairings that the specification's ranges allow and CI leaves out. Their configuration is crossings/enkor_crossings.toml, which repeats the channel's limits at these corners and uses the same leaf cells and the same 1 POhm simulator shunt as signoff/enkor.toml.

| Crossing | Process | Passives | VDDA | VDDD | Temperature |
|---|---|---|---|---|---|
| slow_hot | ss | wcs | 3.0 V | 1.08 V | 70 C |
| fast_hot_low | ff | bcs | 3.0 V | 1.08 V | 70 C |
| fast_cold_low | ff | bcs | 3.0 V | 1.08 V | 0 C |
| slow_fastpassive | ss | bcs | 3.0 V | 1.08 V | 0 C |
| fast_slowpassive | ff | wcs | 3.6 V | 1.32 V | 70 C |
| ss_shift_cold, ss_shift_hot | ss | typical | 3.6 V | 1.08 V | 0 C, 70 C |
| sf_shift_cold, sf_shift_hot | sf | typical | 3.6 V | 1.08 V | 0 C, 70 C |

The crossings run outside CI with `make crossings`. CROSS_JOBS sets how many runs go at once (8 unless you give it), and tools/crossings_table.py types the tables below out of the runs' values.csv files into build/crossings/tables.md.

## Run of 2026-12-25

The figures below come from one `make crossings CROSS_JOBS=2` on 2026-12-25, at commit 941bea0 with the changes to crossings/enkor_crossings.toml and the Makefile that add the gain bench and the low-gain rows, committed after it as 5efda7d. The netlists are the schematics, with the DAC array from its extraction (build/layout/dac_array.gds of the same commit). The run took 2985 CPU seconds and 25.6 minutes of wall time on two cores of a shared machine.

Every row was met at every crossing.

### Channel benches at five crossings

The low-gain swing rows stand at every crossing here, as the swing row does, while CI judges both at slow_cold alone.

| Row | Unit | slow_hot | fast_hot_low | fast_cold_low | slow_fastpassive | fast_slowpassive |
|---|---|---|---|---|---|---|
| phase_margin | deg | 72.8142 | 71.97 | 73.7295 | 72.5339 | 74.9725 |
| reset_settling | us | 2.78185 | 2.41865 | 2.33654 | 2.44383 | 2.6368 |
| reset_settling_low | us | 2.96185 | 2.53865 | 2.41654 | 2.54383 | 2.7568 |
| swing | V | 1.9534 | 2.0897 | 2.0691 | 1.9314 | 2.7103 |
| low_gain_swing | V | 1.9817 | 2.1139 | 2.0932 | 1.9599 | 2.7316 |
| low_gain_swing_above_vref | V | 0.6653 | 0.7883 | 0.7418 | 0.6148 | 1.3936 |
| noise | nA rms | 0.0345419 | 0.0345274 | 0.0330892 | 0.0331136 | 0.0344471 |
| noise_low | nA rms | 0.035023 | 0.034826 | 0.033319 | 0.0333793 | 0.0348652 |
| dac_step | LSB | 1.0 | 1.0 | 1.0 | 1.0 | 1.0 |
| boundary_residual | nA | 4.93352 | 4.94464 | 4.93501 | 4.92344 | 4.94908 |
| code_settle | nA | 0.0215 | 0.0235 | 0.0182 | 0.0188 | 0.0171 |
| comparator_rails |  | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| shifter_levels |  | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| shifter_up_edge | ns | 9.56091 | 6.72333 | 5.84567 | 8.49493 | 5.6514 |
| shifter_down_delay | ns | 4.74903 | 4.4492 | 4.52215 | 4.87012 | 4.21148 |
| gain_ratio |  | 4.99983 | 4.99975 | 4.99971 | 4.99972 | 4.9998 |
| signal_low | nA | 181.115 | 221.295 | 221.374 | 221.373 | 181.117 |
| low_full_scale | % | 0.00355262 | 0.00499472 | 0.0035673 | 0.00295949 | 0.00320015 |
| low_full_scale_negative | % | 0.00255263 | 0.00118791 | 0.000621868 | 0.00189126 | 0.00208275 |
| column_peak_low | V | 1.68639 | 1.93937 | 1.9364 | 1.93872 | 1.68469 |

The dac_step bench ran the nominal sample alone. In this run its deck still used the default solver, and its sweep fell back on dynamic gmin stepping at six codes under the 1 POhm shunt, about 19.5 minutes at fast_cold_low and 5 minutes at slow_fastpassive. The dac_step and dac_settle rows above come instead from a rerun of both benches at the five crossings with the decks of commit 8b3b42b, which factor with KLU, drive the bias pins with the amplifier and buffer cells, and (dac_settle) ramp the supplies, IBIAS and VREF up at the start (`signoff sim crossings/enkor_crossings.toml dac_settle dac_step --samples 0`, 325 CPU-s for the ten runs). dac_step and boundary_residual read as in the first run to four digits, and code_settle, which read 0.0215 to 0.0523 nA with the earlier dac_settle deck, now reads 0.0171 to 0.0235 nA.

### Level shifters and comparator at high VDDA with low VDDD

| Row | Unit | ss_shift_cold | ss_shift_hot | sf_shift_cold | sf_shift_hot |
|---|---|---|---|---|---|
| comparator_rails |  | 0.0 | 0.0 | 0.0 | 0.0 |
| shifter_levels |  | 0.0 | 0.0 | 0.0 | 0.0 |
| shifter_up_edge | ns | 7.55063 | 8.43935 | 5.35987 | 6.11809 |
| shifter_down_delay | ns | 4.91182 | 4.79612 | 4.66843 | 4.60682 |

### Calibration at the two harshest crossings

The calibration bench runs at slow_hot, which has the slowest devices with the hottest leakage, and at fast_slowpassive, which has the highest supply and the most leakage, with the pedestal at 0.63 uA.

| Row | Unit | slow_hot | fast_slowpassive |
|---|---|---|---|
| residual | nA | 6.51682 | 1.26172 |
| signal | nA | 0.905765 | 0.905765 |
| column_peak | V | 1.95384 | 1.99136 |

The search found code 64 at slow_hot and code 63 at fast_slowpassive, each with cal_done set and cal_range clear.

### Gain bench at fast_cold_low

The design review's fourth round recorded a stop of the gain bench at fast_cold_low with 'timestep too small' at 1.01 ms on node COL, as RST closes after the +250 nA low-gain line. A copy of the fast_cold_low run with rshunt=1e12, as the crossings then set, stopped in the same place again. At commit 941bea0 with the 1 POhm shunt the unchanged deck ran through at every crossing. At that edge INT stands at 0.446 V, the reset switch pulls COL down to 0.79 V, and COL is back at VREF within 0.6 us. The smallest time step there was 7.0 ps, against 6.8 to 8.3 ps at the RST edges of 410, 810 and 1210 us, so the edge at 1.01 ms is no harder for the simulator than the others.

## Earlier run

The previous run, on 2026-12-24 at commits a6ae00e, c287d06 and 7a7b8ac, was made before the low-gain capacitor CF2 was added and before the bias was split into a shared chain with a filtered gate line. It had neither the gain bench nor the low-gain rows, and every row was met. Most of its figures agree with the ones above within 2.5 percent. The exceptions are reset_settling, which read 2.55 to 3.01 us and is now 7 to 9 percent shorter, code_settle, which read 0.0004 to 0.0017 nA before the filtered gate line and reads 0.02 to 0.05 nA now, and the calibration residual, which read 6.31 and 1.46 nA at slow_hot and fast_slowpassive.
