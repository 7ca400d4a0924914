# cal_noise, attempt 2: a quieter comparator

The comparator was redrawn with a long, weak tail for each input pair and a second pair 12 fingers wide against the main pair's 4. The longer integration before regeneration lowers the input-referred noise of the integration phase, and the comparator's own term at tt fell from 0.98 to 0.54% of gain at 3 sigma.

With loop_core extracted, the cal_noise bench in the sign-off run of the converter configuration gave 1.41% at tt, 1.36% at slow_cold and 1.58% at fast_hot. At fast_hot the terms are 0.99% (kT/C on X1, 2.34 pF), 0.46% (kT/C on the hold, C_FP 319 fF), 0.96% (amplifier and hold switches at f, 260 µV) and 0.62% (comparator, 706 µV). The row still misses at fast_hot.

A still quieter comparator does not close the gap alone, because the X1 and amplifier terms are 1.38% together at fast_hot.
