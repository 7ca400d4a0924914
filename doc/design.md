# Bowsar design notes

Bowsar is a differential noise-shaping SAR ADC on sg13_lv devices at 1.2 V. A 9-bit binary SAR quantizer is wrapped in a second-order error-feedback loop, so the quantizer decides on y = x + g·f + q, where f is the filtered residue of the previous conversions and g is the weight of the comparator's second input pair. With ideal capacitors g would be 2.53. The built filter needs g·α = 2.60 referred to the top plates, where α = 0.80 is the attenuation of the hold node, so the second pair is 3.25 times the width of the main pair (13 fingers against 4). The filter is a switched-capacitor pair of integrators sharing one resistively loaded amplifier, which is powered only in the two cycles in which it integrates. Each integrator has its own PMOS input pair on the shared rppd loads, and the tail current is steered to the pair of the integrator in use, so that no gate capacitance carries charge from one integrator to the other.

## Blocks

| Block | File | Contents |
|---|---|---|
| sar_dac | cells/sar_dac.sp | 9-bit binary cap_cmim array a side (512 units of 5 µm × 5 µm with the dummy), bottom-plate switches and their drivers, top-plate reset to VCM |
| comparator | cells/comparator.sp | clock buffer, StrongARM latch with a main pair on the top plates and a second pair (3.25 times the main pair's width) on f, output latch |
| loop_core | cells/loop_core.sp | loop amplifier with rppd loads, its power gate and trim mirror, filter, hold and target capacitors |
| loop_switches | cells/loop_switches.sp | residue, integrator, hold, target and calibration switches with their drivers |
| bowsar | cells/bowsar.sp | the macro: the four blocks and the sequencer, run through d_cosim |

Every control line from the sequencer enters an analog block through a buffer of its own, and every block makes its own break-before-make between complementary switch groups.

## Sign conventions

The top plates hold the DAC level minus the sampled input, so TOPP − TOPN = β·(Vdac − Vin), with β the top-plate attenuation. Code D (0 to 511, unsigned) puts D units of the P array on VREFP and the rest on VREFN. The N array takes the complement, and the dummy sits on VREFN in the P array and on VREFP in the N array. The differential DAC level is then (2D − 512)·VREF/512, and DOUT = D − 256 in two's complement.

| Quantity | Definition |
|---|---|
| r | residue x − y after the last bit, positive when TOPN is above TOPP |
| comparator out | 1 when (V(TOPN) − V(TOPP)) + 3.25·(V(FP) − V(FN)) > 0, which keeps the bit under test |
| amplifier output | OUTP − OUTN is negative for positive r in both integrator phases |
| f | V(FP) − V(FN) = +u2 of the previous conversion, after the hold caps' amplifier-side plates are joined |

## Control lines

Cycle k runs from rising edge k to rising edge k + 1 of the buffered clock. Lines marked "fall" change on the falling edge, the rest on the rising edge.

| Line | Block | Asserted |
|---|---|---|
| dac_trk | sar_dac | bottom plates on INP and INN. The block releases the bottom switches a few gate delays after the top switch. |
| dac_rst | sar_dac | top plates on VCM |
| dac_bit[8:0] | sar_dac | 1 puts the bit's P units on VREFP and its N units on VREFN |
| cmp_en | comparator | the comparator fires on the next rising clock edge |
| amp_en | loop_core | amplifier tail on |
| sel1 | loop_switches | tail on the X1 pair. Cs2a tracks the amplifier outputs. |
| sel2 | loop_switches | tail on the X2 pair |
| dump1 | loop_switches | Cs1 off the top plates and dumped into X1. Otherwise Cs1 hangs on the top plates with its far plate on VCM. |
| dump2 | loop_switches | Cs2a and Cs2b dumped into X2. Otherwise Cs2b hangs on the top plates. |
| cal_open | loop_switches | Ci1 and Ci2 off the amplifier outputs, which they otherwise never leave |
| vg_rst | loop_switches | X1 and X2 on VCM |
| hold_con | loop_switches | hold caps' amplifier-side plates on the amplifier outputs |
| hold_trk | loop_switches | hold caps' comparator-side plates (FP, FN) on VCM |
| hold_join | loop_switches | hold caps' amplifier-side plates joined |
| tgt_step | loop_switches | target caps stepped, so FP − FN moves by −A_target·k·β·Δ for tgt_neg = 0 |
| tgt_neg | loop_switches | reverses the target step |
| trim[4:0] | loop_core | tail = IBIAS·(35 + trim)/M |

## Conversion

| Cycle | Lines |
|---|---|
| 0 | dac_trk and dac_rst until the falling edge. dac_bit = 1_0000_0000 and cmp_en from the falling edge. |
| 1 to 9 | comparator fires on the rising edge. On the falling edge the decision is registered and dac_bit updated. cmp_en falls on the falling edge of cycle 9. |
| 10 | amp_en, sel1, dump1 |
| 11 | amp_en, sel2, dump2, hold_con. hold_trk until the falling edge. |
| 12 | amplifier off. hold_join until the rising edge of the next cycle 11. DOUT valid and DOUT_VALID high for the cycle. |

## Calibration

For each trim bit, MSB first, the trial bit is set and two measurements are made. Each takes three set-up cycles.

| Step | Lines |
|---|---|
| C1 | amp_en, sel1, cal_open, vg_rst, hold_con, hold_trk. dac_rst with dac_bit at the rest code (260 for −Δ, 256 for +Δ). tgt_step low. |
| C2 | amp_en, sel1, cal_open, vg_rst, hold_con. dac_rst falls on the rising edge, dac_bit moves to the step code (256 for −Δ, 260 for +Δ) on the falling edge, so Cs1 takes Δ = 4 LSB. |
| C3 | amp_en, sel1, cal_open, dump1, tgt_step (tgt_neg high for −Δ), dac_rst with dac_bit = 256. hold_con falls on the falling edge, and then dac_rst falls and cmp_en rises. |
| C4 on | amp_en low. For −Δ, a 9-decision conversion from 256 gives D−. For +Δ, one decision with dac_bit = D−. tgt_step stays high until the next C1. |

For +Δ the second pair sees 2(A − A_target)·k·β·Δ more than it did for −Δ, so a decision of 1 in the +Δ compare means the gain is high and the trial bit is cleared. One clear cycle follows the search (amp_en, sel1, sel2, vg_rst, hold_con, hold_trk), and the bypass path gets the same cycle before CAL_DONE.
