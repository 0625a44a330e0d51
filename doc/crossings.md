# Corner crossings

The three corners of CI pair slow transistors with cold, low supply and slow passives, and fast transistors with hot, high supply and fast passives. The crossings below are the pairings that the specification's ranges allow and CI leaves out. They were run once, outside CI, with `make crossings` on 2026-12-24, on the schematic netlists with the DAC array from its extraction (build/layout/dac_array.gds of the same commit). Their configuration is crossings/enkor_crossings.toml, which holds the channel's limits at these corners.

| Crossing | Process | Passives | VDDA | VDDD | Temperature |
|---|---|---|---|---|---|
| slow_hot | ss | wcs | 3.0 V | 1.08 V | 70 C |
| fast_hot_low | ff | bcs | 3.0 V | 1.08 V | 70 C |
| fast_cold_low | ff | bcs | 3.0 V | 1.08 V | 0 C |
| slow_fastpassive | ss | bcs | 3.0 V | 1.08 V | 0 C |
| fast_slowpassive | ff | wcs | 3.6 V | 1.32 V | 70 C |
| ss_shift_cold, ss_shift_hot | ss | typical | 3.6 V | 1.08 V | 0 C, 70 C |
| sf_shift_cold, sf_shift_hot | sf | typical | 3.6 V | 1.08 V | 0 C, 70 C |

Every row was met at every crossing. The tables were typed out by tools/crossings_table.py from the runs' values.csv files.

## Block benches

The stability, reset, swing, noise, dac_step (nominal sample only), dac_settle, comparator and level_shift benches ran at commit a6ae00e. The comparator bench then stalled at fast_slowpassive with 'timestep too small' on a strobe (see the design notes), so it and dac_settle were run again at commit c287d06 with trtol 1 in both decks, and those figures are the ones shown.

| Row | Unit | slow_hot | fast_hot_low | fast_cold_low | slow_fastpassive | fast_slowpassive |
|---|---|---|---|---|---|---|
| phase_margin | deg | 72.9347 | 72.1103 | 73.8732 | 72.6759 | 75.0921 |
| reset_settling | us | 3.00724 | 2.64507 | 2.55319 | 2.60313 | 2.81611 |
| swing | V | 1.9534 | 2.0897 | 2.0691 | 1.9314 | 2.7103 |
| noise | nA rms | 0.0352432 | 0.0352372 | 0.0337455 | 0.0337486 | 0.0352624 |
| dac_step | LSB | 1.0 | 1.0001 | 1.00001 | 0.999993 | 1.00001 |
| boundary_residual | nA | 4.93225 | 4.94842 | 4.93493 | 4.92716 | 4.94801 |
| code_settle | nA | 0.0017 | 0.001 | 0.0004 | 0.0006 | 0.0015 |
| comparator_rails |  | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| shifter_levels |  | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| shifter_up_edge | ns | 9.56091 | 6.72333 | 5.84567 | 8.49493 | 5.6514 |
| shifter_down_delay | ns | 4.74903 | 4.44918 | 4.52215 | 4.87012 | 4.21148 |

## Level shifters and comparator at high VDDA with low VDDD

Run at commit c287d06.

| Row | Unit | ss_shift_cold | ss_shift_hot | sf_shift_cold | sf_shift_hot |
|---|---|---|---|---|---|
| comparator_rails |  | 0.0 | 0.0 | 0.0 | 0.0 |
| shifter_levels |  | 0.0 | 0.0 | 0.0 | 0.0 |
| shifter_up_edge | ns | 7.55063 | 8.43935 | 5.35987 | 6.11809 |
| shifter_down_delay | ns | 4.91182 | 4.79612 | 4.66843 | 4.60682 |

## Calibration at the two harshest crossings

The calibration bench ran at slow_hot, which has the slowest devices with the hottest leakage, and at fast_slowpassive, which has the highest supply and the most leakage, with the pedestal at 0.63 uA. It first ran at commit c287d06 (residual 6.31111 and 1.46076 nA), and again with the deck of commit 7a7b8ac, whose line windows are 100 us long and whose IBIAS ramps over 5 us. The figures below are those of the second run.

| Row | Unit | slow_hot | fast_slowpassive |
|---|---|---|---|
| residual | nA | 6.31066 | 1.46096 |
| signal | nA | 0.9055 | 0.9055 |
| column_peak | V | 1.95282 | 1.98891 |

The search found code 64 at slow_hot and code 63 at fast_slowpassive, each with cal_done set and cal_range clear.
