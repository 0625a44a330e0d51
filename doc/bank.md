# Bank runs outside CI

CI runs the bank's settling and crosstalk benches at tt alone, because together they take about 11 CPU-minutes a corner and the bank's configuration has a budget of 30 CPU-minutes. `make bank-corners` runs both at slow_cold and fast_hot.

## Settling and crosstalk at slow_cold and fast_hot

The figures below come from `make bank-corners` on commit 51e5563 on 2026-12-25 (build/bank/corners.txt, not committed). The tt column comes from `signoff sim` of each bench at tt on the same circuits before that commit (the amplifier clamp of commit 58396ff and the crosstalk bench's start-up), and the README's CI run repeats it.

| Row | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| bank_settle | at most 0.5 nA | 0.0031 nA | 0.0048 nA | 0.0096 nA | extracted arrays, DAC path of the bank |
| bank_hold | at most 0.1 nA | 0.0007 nA | 0.0006 nA | 0.0009 nA | extracted arrays, DAC path of the bank |
| bank_crosstalk | at most 0.05 nA | 0.026 nA | 0.016 nA | 0.0335 nA | extracted arrays, whole bank |

The tt settling figures were read with the deck's earlier largest step of 0.1 us; with the 0.5 us step of commit 58396ff a run at tt read 0.0001 and 0.0008 nA. In the crosstalk bench column 7 read -0.943, -0.919 and -0.917 nA at tt beside quiet neighbours, neighbours at the upper rail and neighbours at the lower rail, 0.5405, 0.546 and 0.5565 nA at slow_cold, and -2.7795, -2.746 and -2.7595 nA at fast_hot. The reading is the 1 nA signal and what is left of the pedestal at code 64 with H, less the bench pixel's 1 GOhm, so its sign follows the corner's DAC current. Each move is met at every corner.

## Earlier figures

In the CI run of commit 1c1a21f, before the amplifier clamp and with the filter's bypass opened 40 us after IBIAS, the crosstalk row read 0.053 nA at tt, 0.015 nA at slow_cold and 0.093 nA at fast_hot and was missed. doc/design_notes.md gives the two causes (the gate line still settling when the bypass opened, and railed-low neighbours dragging the shared VREF) and the attempts.
