# Bank runs outside CI

CI runs the bank's settling and crosstalk benches at tt alone, because each takes 5 to 15 CPU-minutes a corner and the bank's configuration has a budget of 30 CPU-minutes. `make bank-corners` runs both at slow_cold and fast_hot.

## Settling and crosstalk at slow_cold and fast_hot

The figures below come from the CI run of commit 1c1a21f (`.ci/run` on a fresh clone with an empty HOME, 2026-12-25), in which the bank's configuration still ran both benches at every corner. The decks and circuits are those of the later commits. `make bank-corners` itself has not been run yet.

| Row | Limit | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| bank_settle | at most 0.5 nA | 0.003 nA | 0.0026 nA | 0.0139 nA | extracted arrays, DAC path of the bank |
| bank_hold | at most 0.1 nA | 0.0008 nA | 0.0006 nA | 0.0009 nA | extracted arrays, DAC path of the bank |
| bank_crosstalk | at most 0.05 nA | 0.053 nA (missed) | 0.015 nA | 0.093 nA (missed) | extracted arrays, whole bank |

In the crosstalk bench column 7 read 1.796, 1.801 and 1.743 nA at tt beside quiet neighbours, neighbours at the upper rail and neighbours at the lower rail, 2.312, 2.304 and 2.297 nA at slow_cold, and 2.173, 2.174 and 2.266 nA at fast_hot. The reading is the 1 nA signal and what is left of the pedestal at code 64 with H. The lower-rail case misses the row at tt and fast_hot, and it stays open in signoff/pending.
