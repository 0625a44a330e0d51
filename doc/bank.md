# Bank calibration on transistors

`make bank-calibration` calibrates the whole bank on transistors: enkor_bank from power-up with the eight-column sequencer enkor_bank_cal in d_cosim (bench/bank_calibration.sp), a 1 nA exposure in every column in the first line, at tt, slow_cold and fast_hot. The pedestals are spread evenly from 0.2 to 1.2 uA and interleaved over the columns, as in the bank's model. The same target then runs the bank's model at the three corners, and the tables set each column's code beside the model's. Every row of the bank also runs in CI (signoff/enkor_bank.toml), so the bank's other figures are in the README's results.

The last run started on 2026-12-26 at commit 1550643, on the bank's schematic with its eight DAC arrays from their extraction. Each corner's run took about 29 minutes of wall time and about 1740 CPU-s, three at a time on the 8-core machine, against 150 to 183 CPU-s for one calibration of the channel. Every column finished its search with cal_done and no cal_range, and every residual was within the 15 nA of the specification: at most 3.52 nA at tt, 6.87 nA at slow_cold and 6.19 nA at fast_hot. The signal reads the corner's feedback capacitance, as on the channel (0.996, 0.906 and 1.107 nA), in every column alike. The highest column voltage was 2.99 V at fast_hot, below 3.6 V.

### tt

cal_done 1, worst residual 3.52 nA, highest column voltage 2.896 V, 0 of 8 codes apart from the model's.

| Column | Pedestal (uA) | Code | Model's code | Residual (nA) | Signal (nA) | cal_range |
|---|---|---|---|---|---|---|
| 0 | 0.200 | 20 | 20 | 3.47 | 0.9960 | 0 |
| 1 | 0.771 | 78 | 78 | 3.51 | 0.9964 | 0 |
| 2 | 0.343 | 34 | 34 | 1.44 | 0.9964 | 0 |
| 3 | 0.914 | 92 | 92 | 1.41 | 0.9964 | 0 |
| 4 | 0.486 | 49 | 49 | 3.49 | 0.9964 | 0 |
| 5 | 1.057 | 107 | 107 | 3.52 | 0.9964 | 0 |
| 6 | 0.629 | 63 | 63 | 1.43 | 0.9965 | 0 |
| 7 | 1.200 | 121 | 121 | 1.40 | 0.9964 | 0 |

### slow_cold

cal_done 1, worst residual 6.87 nA, highest column voltage 2.808 V, 3 of 8 codes apart from the model's.

| Column | Pedestal (uA) | Code | Model's code | Residual (nA) | Signal (nA) | cal_range |
|---|---|---|---|---|---|---|
| 0 | 0.200 | 20 | 20 | 2.98 | 0.9060 | 0 |
| 1 | 0.771 | 78 | 78 | 1.61 | 0.9061 | 0 |
| 2 | 0.343 | 34 | 34 | 2.28 | 0.9060 | 0 |
| 3 | 0.914 | 93 | 92 | 6.18 | 0.9059 | 0 |
| 4 | 0.486 | 49 | 49 | 2.29 | 0.9062 | 0 |
| 5 | 1.057 | 107 | 107 | 0.92 | 0.9062 | 0 |
| 6 | 0.629 | 64 | 63 | 6.87 | 0.9059 | 0 |
| 7 | 1.200 | 122 | 121 | 5.50 | 0.9061 | 0 |

### fast_hot

cal_done 1, worst residual 6.19 nA, highest column voltage 2.990 V, 2 of 8 codes apart from the model's.

| Column | Pedestal (uA) | Code | Model's code | Residual (nA) | Signal (nA) | cal_range |
|---|---|---|---|---|---|---|
| 0 | 0.200 | 20 | 20 | 4.02 | 1.1065 | 0 |
| 1 | 0.771 | 78 | 77 | 5.47 | 1.1067 | 0 |
| 2 | 0.343 | 34 | 34 | 0.56 | 1.1066 | 0 |
| 3 | 0.914 | 92 | 92 | 0.89 | 1.1068 | 0 |
| 4 | 0.486 | 49 | 49 | 4.74 | 1.1067 | 0 |
| 5 | 1.057 | 107 | 106 | 6.19 | 1.1067 | 0 |
| 6 | 0.629 | 63 | 63 | 0.17 | 1.1067 | 0 |
| 7 | 1.200 | 121 | 121 | 1.61 | 1.1067 | 0 |

At tt every column's code is the model's. At slow_cold three columns, and at fast_hot two, ended one code above the model's, each from one trial that the model decided the other way. On the model's own currents that trial's DAC current exceeded the pedestal by 0.57 to 1.95 nA (the model's residual plus H less the step to the trial code): at slow_cold columns 3, 6 and 7 by 1.26, 1.95 and 0.57 nA, at trials of bit 0, bit 6 and bit 1, and at fast_hot columns 1 and 5 by 0.52 and 1.24 nA, at trials of bit 1 and bit 0. Two of them lie within the model's agreement with the single channel on transistors (model_agreement, at most 0.68 nA), and three do not. All five went the same way, as if the column's DAC current were lower, or its integrator's reading higher, by up to about 2 nA during the trials. In every trial some neighbours rail, so a move of the shared VREF or supplies during the ramp is a likely cause. This run does not show which, and the bank's crosstalk row judges a 1 nA reading beside railed neighbours, not a decision. The final currents agree with the model's: column 6's residual of 6.87 nA at slow_cold is the model's residual at code 63 less the step to 64, within 0.02 nA. The residuals stay within half the limit at every corner.

# Earlier figures of the bank

This part keeps the figures of the runs that CI once left out, for comparison.

## Settling and crosstalk at slow_cold and fast_hot before CI ran them

Until CI b447bbe the bank's settling and crosstalk benches ran in CI at tt alone, with their slow_cold and fast_hot figures made by a make target (`make bank-corners`, since removed) on the circuits and benches of commit d275f23 on 2026-12-25. The bank then set a simulator shunt of 10 TOhm, and its DAC-path bench held the amplifiers' and buffers' bias pins with ideal sources. All are transistor simulations of the schematic cells with the DAC arrays from their extraction.

| Row | Limit | tt (CI d275f23) | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| bank_settle | at most 0.5 nA | 0.0001 nA | 0.0048 nA | 0.0096 nA | extracted arrays, DAC path of the bank |
| bank_hold | at most 0.1 nA | 0.0008 nA | 0.0006 nA | 0.0009 nA | extracted arrays, DAC path of the bank |
| bank_crosstalk | at most 0.05 nA | 0.032 nA | 0.0165 nA | 0.034 nA | extracted arrays, whole bank |

In the crosstalk bench column 7 read -0.9625, -0.9385 and -0.9305 nA at tt beside quiet neighbours, neighbours at the upper rail and neighbours at the lower rail (moves of 0.024 and 0.032 nA), 0.5305, 0.5355 and 0.547 nA at slow_cold (0.005 and 0.0165 nA), and -2.8255, -2.7915 and -2.8045 nA at fast_hot (0.034 and 0.021 nA). The reading is the 1 nA signal and what is left of the pedestal at code 64 with H, less the bench pixel's 1 GOhm, so its sign follows the corner's DAC current. With the 1 POhm shunt of CI b447bbe the moves are 0.027 and 0.038 nA at tt and 0.0385 and 0.0295 nA at fast_hot, because at 10 TOhm a drift of the filtered line had partly cancelled them (doc/design_notes.md).

In the CI run of commit 1c1a21f, before the amplifier's clamp and with the filter's bypass opened 40 us after IBIAS, the crosstalk row read 0.053 nA at tt, 0.015 nA at slow_cold and 0.093 nA at fast_hot and was missed. doc/design_notes.md gives the two causes (the gate line still settling when the bypass opened, and railed-low neighbours dragging the shared VREF), the attempts, and the runs that stopped with 'timestep too small' on the way.
