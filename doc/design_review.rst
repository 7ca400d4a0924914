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
     - A clear phase before CAL_DONE, on the bypass path too (three cycles, row 29).
     - The startup row judges every valid code from the first after CAL_DONE on the search path (``bowsar.startup``), and the convert bench on the bypass path (``bowsar.convert``).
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

Review of the first cut
-----------------------

The first cut (whole converter at tt, one sign-off run at each corner) was read as a design review, from its netlists, benches, logs and design notes. The figures come from hand estimates on the kit's model parameters and from that run.

.. list-table::
   :header-rows: 1
   :widths: 4 9 40 30 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 12
     - serious
     - The search measured A·k with k = Cs1/(Cs1 + C_X1) set by the amplifier's floating input (about 280 fF against 400 fF, k ≈ 0.59), which moved about ±6% between slow_cold and fast_hot and fell as A rose. The search landed 8.7% off at tt.
     - The step is applied as a voltage: X1 is joined to the top plates through both Cs1 switches, with a 2 pF calibration cap on X1, so k is a MIM ratio (about 0.90).
     - The cal bench prints search_gain (the response the search saw, as a gain) beside found_gain (the static gain at the found code): 7.945 against 7.977 V/V at tt, code 13, extracted. cal_gain and cal_gain_mismatch in the sign-off run.
   * - 13
     - serious
     - Codes 0 to 31 spanned only about 0.84 to 1.23 times the nominal gain, so fast_hot ended on code 31.
     - Tail of IBIAS·(24 + code)/M, about 0.76 to 1.35 times.
     - The cal bench prints gain_code_0, gain_code_31 and trim_code: 5.87, 10.08 V/V and code 13 at tt (extracted). The found codes at the other corners and draws are in the sign-off run's printout. The block-level search ends on code 29 at the slow_hot crossing.
   * - 14
     - serious
     - The mirror outputs followed VDDA, about 0.6% of gain per 10 mV.
     - Cascoded NMOS mirror outputs and a replica-biased PMOS tail mirror.
     - The supply bench prints gain_step_pct: −0.12% at tt and +0.12% at slow_cold (extracted), against about 3.6% for the first cut.
   * - 15
     - serious
     - The hold network floated while the comparator fired, FP and FN were kicked by about 0.28 V of common mode, and the second pair's weight in the loop was well below the value measured on 1 pF.
     - Flipped hold caps, so that every plate on FP has a driven far side while the comparator fires, and f keeps the VCM common mode. In calibration the hold stays on the powered amplifier through the decisions.
     - The second_pair bench (schematic) and the shaping bench's weight run (g = 3.05 at tt, extracted); the shaping and shaping_fit rows.
   * - 16
     - serious
     - The cal bench read the gain from a second loop_core instance with its own mismatch.
     - The converter's own amplifier is measured after the search, in a second analysis of the same run.
     - cal_gain_mismatch in the sign-off run (5 draws at tt); the cal bench's later analyses keep the run's mismatch.
   * - 17
     - moderate
     - DAC tracking settled a full-scale step to 5.4 LSB at slow_cold, so the first code after the input step was 59 for 64.
     - Wider input switches.
     - dac_settle at slow_cold (0.17 LSB on the bottom plates after the 16 µm reset switch) and at both crossings; convert at slow_cold in the sign-off run.
   * - 18
     - moderate
     - The hold was released with amp_en on the rising edge of cycle 12 and relied on a 1 ns weak-PMOS delay.
     - The hold is released on the falling edge of cycle 11.
     - The sequencer's line tables (``tests/test_ctrl.py``); the settle bench's hold print.
   * - 19
     - moderate
     - A conversion cost 49 to 70 CPU seconds and the whole run 244 CPU minutes.
     - Fewer transistor evaluations per conversion.
     - Not met. convert prints cpu_seconds_per_conversion, 63 to 67 s against 30 in the last sign-off run; the README records the runs and doc/design_notes.md the attempts.
   * - 20
     - serious
     - ngspice stopped with "timestep too small" 0.3 ns into a falling clock edge of a decision cycle: the first Newton attempt diverged and the PSP models never recovered.
     - A 10 ns maximum step, with the floating hold network removed as well.
     - chgtol = 1e-15 with the 10 ns maximum step. In the sign-off run every bench completed at every corner, but ngspice still stopped the first mismatch draw of cal at tt inside the search, in a slow regeneration of the latch. The cal bench, whose search drives the comparator towards balance, now runs at chgtol = 3e-16, and `signoff sim ... cal` ran every corner and draw through.

Cases from a second review of the plan
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 9 40 30 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 21
     - serious
     - No row showed that the transistor circuit shapes noise. With f = 0 the converter is a plain 9-bit SAR whose DC codes still pass convert and model_agree, and SNDR would fall to about 66 dB.
     - The convert bench adds conversions off a code centre and fits the loop's coefficients to u1, u2, f and r.
     - The shaping bench and the project rows shaping and shaping_fit at tt.
   * - 22
     - serious
     - The calibration budget's terms added to 5.5%, and the frozen noise of the search's compares, which transient runs cannot show, could push some resets past 5%.
     - The step is applied as a voltage with Ccal on X1, which cuts the frozen kT/C at X1 from about 100 µV to about 40 µV. The budget is recomputed to about 4.1%.
     - The cal_noise bench and the project row cal_noise (1.5%): 1.41% at tt, 1.36% at slow_cold and 1.58% at fast_hot, so the row stands in signoff/pending.
   * - 23
     - moderate
     - Ordered switch pairs (Cs1 leaving the top plates before joining X1, the top switch opening before the bottom switches) depended on skew between the sequencer's outputs, which no simulation contained.
     - Each ordered pair is derived inside sar_dac or loop_switches, with break-before-make in transistors. The calibration's top-plate reset now starts half a cycle after Cs1 leaves the top plates.
     - loop_switches builds every ordered group from the lines it must follow (doc/design_notes.md, Switch skew); the loop_filter bench with each line 3 ns late or early; ``make shaping-skew`` at tt.

Review of the changed calibration, trim and hold
-------------------------------------------------

The changes above were reviewed against the specification alone, with hand arithmetic, small numpy models and single-device runs at the kit's corners.

.. list-table::
   :header-rows: 1
   :widths: 4 9 40 30 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 24
     - serious
     - The pair's sources sit near VCM + 0.45 V at slow_cold, so the PMOS tail keeps only about 0.1 V of VSD at 1.08 V. A plain mirror there loses or gains tens of percent of its current with a 60 mV supply step.
     - The tail mirror's diode is replica-biased to the pair's source voltage, so diode and tail see the same VSD in or out of saturation.
     - supply's gain print at slow_cold (+0.12% across the step); settle prints the tail's headroom, 126 mV at slow_cold.
   * - 25
     - moderate
     - The first budget left out the kT/C frozen on X1 when Cs1 leaves the top plates (about 80 µV on Cs1 and the gate, 3σ of 1.75% of gain), the drift of the compression over temperature, and the offset point.
     - Ccal of 2 pF a side on X1 in calibration, and the budget recomputed.
     - The cal_noise row, pending at fast_hot.
   * - 26
     - minor
     - After the flip, a flipped cap's hold switch to an amplifier output could leak FP's charge if that output fell to ground while the amplifier is off.
     - None needed: the outputs are clamped to VCM while the amplifier is off, so that switch sees almost no voltage. The design notes now say so.
     - settle prints hold_droop_pct and hold_leak_pct: −1.7% and −0.09% at tt on the extracted core, −2.2% and −0.08% at fast_hot, against 0.001% and 0.004% on the schematic. The droop as the amplifier goes off is a fixed share of α, which the shaping fit measures; the leak over the rest of the conversion stays under 0.1%.
   * - 27
     - minor
     - The earlier estimate that fast_hot needs 1.12 times the gain was low. Single-device runs give A ∝ I^0.68 to 0.76 and about 1.25 times at fast_hot, 0.86 times at slow_cold.
     - M is chosen so that both corners land about equally far from the ends of the trim range.
     - cal prints trim_code at every corner and draw in the sign-off run.
   * - 28
     - minor
     - The target plates' levels were not stated. A plate stepped from VREFN to VREFP would put the null at 16 V/V.
     - Each target plate steps by 0.5 V from VCM, as the control-line table now says.
     - cal_gain at tt: 0.29% (code 13, extracted).

Review of the codes after the search
------------------------------------

The whole converter was run from reset release through the search and on into conversion, at each corner.

.. list-table::
   :header-rows: 1
   :widths: 4 9 40 30 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 29
     - serious
     - At slow_cold one clear cycle left f 11 mV off (virtual grounds settling with τ ≈ 300 ns), and the first codes after the search missed by 14 LSB.
     - Three clear cycles.
     - The startup row at every corner.
