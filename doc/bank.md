# Bank runs outside CI

CI runs the bank's settling and crosstalk benches at tt alone, because together they take about 11 CPU-minutes a corner and the bank's configuration has a budget of 30 CPU-minutes. `make bank-corners` runs both at slow_cold and fast_hot.

## Settling and crosstalk at slow_cold and fast_hot

The slow_cold and fast_hot figures come from `make bank-corners` on the circuits and benches of commit d275f23 on 2026-12-25 (build/bank/corners.txt, not committed), the tt figures from the CI run of the same commit (CI d275f23 in the README). All are transistor simulations of the schematic cells with the DAC arrays from their extraction.

| Row | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| bank_settle | at most 0.5 nA | 0.0001 nA | 0.0048 nA | 0.0096 nA | extracted arrays, DAC path of the bank |
| bank_hold | at most 0.1 nA | 0.0008 nA | 0.0006 nA | 0.0009 nA | extracted arrays, DAC path of the bank |
| bank_crosstalk | at most 0.05 nA | 0.032 nA | 0.0165 nA | 0.034 nA | extracted arrays, whole bank |

In the crosstalk bench column 7 read -0.9625, -0.9385 and -0.9305 nA at tt beside quiet neighbours, neighbours at the upper rail and neighbours at the lower rail (moves of 0.024 and 0.032 nA), 0.5305, 0.5355 and 0.547 nA at slow_cold (0.005 and 0.0165 nA), and -2.8255, -2.7915 and -2.8045 nA at fast_hot (0.034 and 0.021 nA). The reading is the 1 nA signal and what is left of the pedestal at code 64 with H, less the bench pixel's 1 GOhm, so its sign follows the corner's DAC current. Every row is met at every corner.

## Earlier figures

In the CI run of commit 1c1a21f, before the amplifier's clamp and with the filter's bypass opened 40 us after IBIAS, the crosstalk row read 0.053 nA at tt, 0.015 nA at slow_cold and 0.093 nA at fast_hot and was missed. doc/design_notes.md gives the two causes (the gate line still settling when the bypass opened, and railed-low neighbours dragging the shared VREF), the attempts, and the runs that stopped with 'timestep too small' on the way.
