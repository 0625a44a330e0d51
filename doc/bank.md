# Earlier figures of the bank

Every row of the bank runs in CI at tt, slow_cold and fast_hot (signoff/enkor_bank.toml), so the bank's figures are in the README's results. This page keeps the figures of the runs that CI once left out, for comparison.

## Settling and crosstalk at slow_cold and fast_hot before CI ran them

Until CI b447bbe the bank's settling and crosstalk benches ran in CI at tt alone, with their slow_cold and fast_hot figures made by a make target (`make bank-corners`, since removed) on the circuits and benches of commit d275f23 on 2026-12-25. The bank then set a simulator shunt of 10 TOhm, and its DAC-path bench held the amplifiers' and buffers' bias pins with ideal sources. All are transistor simulations of the schematic cells with the DAC arrays from their extraction.

| Row | Limit | tt (CI d275f23) | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| bank_settle | at most 0.5 nA | 0.0001 nA | 0.0048 nA | 0.0096 nA | extracted arrays, DAC path of the bank |
| bank_hold | at most 0.1 nA | 0.0008 nA | 0.0006 nA | 0.0009 nA | extracted arrays, DAC path of the bank |
| bank_crosstalk | at most 0.05 nA | 0.032 nA | 0.0165 nA | 0.034 nA | extracted arrays, whole bank |

In the crosstalk bench column 7 read -0.9625, -0.9385 and -0.9305 nA at tt beside quiet neighbours, neighbours at the upper rail and neighbours at the lower rail (moves of 0.024 and 0.032 nA), 0.5305, 0.5355 and 0.547 nA at slow_cold (0.005 and 0.0165 nA), and -2.8255, -2.7915 and -2.8045 nA at fast_hot (0.034 and 0.021 nA). The reading is the 1 nA signal and what is left of the pedestal at code 64 with H, less the bench pixel's 1 GOhm, so its sign follows the corner's DAC current. With the 1 POhm shunt of CI b447bbe the moves are 0.027 and 0.038 nA at tt and 0.0385 and 0.0295 nA at fast_hot, because at 10 TOhm a drift of the filtered line had partly cancelled them (doc/design_notes.md).

In the CI run of commit 1c1a21f, before the amplifier's clamp and with the filter's bypass opened 40 us after IBIAS, the crosstalk row read 0.053 nA at tt, 0.015 nA at slow_cold and 0.093 nA at fast_hot and was missed. doc/design_notes.md gives the two causes (the gate line still settling when the bypass opened, and railed-low neighbours dragging the shared VREF), the attempts, and the runs that stopped with 'timestep too small' on the way.
