Design review
=============

The plan was reviewed against the specification and the locked limits before any circuit was drawn. Each finding below was worked through with numbers on the plan (hand arithmetic and small numpy models of the loop, no circuit simulation), and the plan was changed to carry its fix. The last column names the test or run that covers the finding now, or says "pending" with the part that will bring it.

.. list-table::
   :header-rows: 1
   :widths: 4 9 40 30 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - serious
     - Calibration read the open-loop response through the second pair, about 50 mV there and 100 to 200 mV on the main pair. A StrongARM pair is linear over about ±60 mV, so the search trimmed 7% to 50% off, with a sign that flipped between slow_cold and fast_hot.
     - Hold caps sample the amplifier output at zero input, and a target cap steps by −A_target·k·Δ, so the second pair sees only (A − A_target)·k·Δ near null. One conversion and one compare against D−.
     - cal bench: ``second_pair_max_mv`` is the largest second-pair input at any decision of the search (must stay under 20 mV); cal_gain at every corner.
   * - 2
     - serious
     - The calibration's error terms added one way (the step left on the main pair, rounding one step low, truncation of D−, k drift, compression), giving −5.8% at tt and +6.2 to +7.8% at fast_hot.
     - DAC top plates reset at midcode before any decision, target half a trim step high, Δ = 4 LSB, error budget of ±1.5, ±0.8, ±1.4, ±0.3 and ±1.5%.
     - cal bench: ``main_pair_reset_mv`` is the main-pair input at the first decision of every search conversion; cal_gain at every corner, cal_gain_mismatch over 5 draws.
   * - 3
     - serious
     - A DAC bit drawn as one large cap_cmim misses its perimeter term, so the MSB was 0.38 LSB light and the model fell to 66.5 dB for the worst of 20 draws.
     - Every bit and the dummy are separate 5 µm × 5 µm unit instances, and the model reads bit weights from simulated capacitance.
     - ``make hand-dac_weights`` prints each bit's weight from simulated capacitance. The sndr row is pending with the model.
   * - 4
     - serious
     - A 3 µm × 3 µm unit (σ 0.33%) reached 68.8 to 75 dB from mismatch alone over 20 draws.
     - 5 µm × 5 µm unit (σ 0.2%).
     - pending: the sndr row over 20 draws at three corners, with the model.
   * - 5
     - serious
     - The frozen kT/C noise of one calibration compare was 2.9% of gain at Δ = 2 LSB, above the trim step, and transient runs do not show it.
     - Δ = 4 LSB. The model draws this compare noise into its gain after trim.
     - pending: a model test of the trim search with compare noise.
   * - 6
     - moderate
     - Calibration charge stayed on Ci, the virtual grounds and the hold caps, so the first valid codes at zero input were 29, −52 and 23 LSB. The bypass path never cleared them.
     - One clear cycle before CAL_DONE, on the bypass path too.
     - convert bench judges every valid code from the first after CAL_DONE (``bowsar.convert``).
   * - 7
     - moderate
     - Switching the amplifier off in the cycle that releases the hold caps let u2 droop about 1% per 100 ps of skew.
     - Hold caps released on the falling edge of cycle 11, amplifier off on the next rising edge, in both modes.
     - settle bench prints ``hold_droop_pct``; convert and cal.
   * - 8
     - moderate
     - With g = 2 the NTF gained a pole at 0.34 and lost 3.6 dB in band.
     - g = 2.53, b2a = 0.445, b2b = 0.356. As built, the filter's parasitics lower b2b to 0.347 and the hold node attenuates f by α = 0.80, so the second pair is 3.25 times the main pair (g·α = 2.60).
     - stability row; the loop filter block bench prints p, b1, b2a, b2b and α; pending: the model's NTF check against the schematic's capacitor values.
   * - 9
     - moderate
     - Without common-mode feedback X2 landed at 0.27 to 0.36 V, leaving the tail no headroom.
     - Virtual grounds reset to VCM, Cs2a oriented to hold X2 near VCM, headroom checked at both levels.
     - settle bench prints ``tail_headroom_mv`` at both integrator phases at each corner.
   * - 10
     - moderate
     - A tail of IBIAS·(K + code)/M could not reach 1.35 times with steps of at most 3%.
     - K = 35 with the nominal gain at code 12.
     - cal bench prints the found code and ``untrimmed_error_pct`` at every corner.
   * - 11
     - moderate
     - At 20 CPU seconds a conversion there was no margin in the whole run's CPU budget.
     - Time one conversion first, two warm-up conversions, convert shortened to 24 conversions.
     - convert prints ``cpu_seconds_per_conversion``; the README records it and the CPU minutes of one whole sign-off run.

Also corrected in the plan: the hold caps' amplifier-side plates are the ones joined in cycle 12, since joining the comparator-side plates would short f.
