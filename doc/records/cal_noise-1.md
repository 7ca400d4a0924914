# cal_noise, attempt 1: the step reaches X1 as a voltage

The first cut charged the calibration step from Cs1 into the amplifier's own input capacitance. The response that the search measured moved by +9% at slow_cold and −11% at fast_hot, and the hold switch's thermal noise reached f as kT over about 70 fF.

We put 500 fF on each hold plate and tied X1 to the top plates with Ccal on it while the step is applied, so the step reaches X1 as a voltage. The first figures of the cal_noise bench (schematic, `signoff sim signoff/bowsar.toml cal_noise`) for the frozen noise of one decision at 3 sigma were 1.64% at tt, 1.51% at slow_cold and 1.89% at fast_hot, against the budget's 1.5%. No run with only one of the two changes was kept.

| 3σ, % of gain | tt | slow_cold | fast_hot |
|---|---|---|---|
| kT/C on X1 | 0.87 | 0.81 | 0.99 |
| kT/C on the hold | 0.42 | 0.38 | 0.47 |
| amplifier and hold switches, at f | 0.89 | 0.93 | 0.99 |
| comparator | 0.98 | 0.79 | 1.19 |
| total | 1.64 | 1.51 | 1.89 |

The comparator's term was the largest at tt and fast_hot.
