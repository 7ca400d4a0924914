# Bowsar design notes

Bowsar is a differential noise-shaping SAR ADC on sg13_lv devices at 1.2 V. A 9-bit binary SAR quantizer is wrapped in a second-order error-feedback loop, so the quantizer decides on y = x + g·f + q, where f is the filtered residue of the previous conversions and g is the weight of the comparator's second input pair. With ideal capacitors g would be 2.53. The built filter needs g·α = 2.60 referred to the top plates, where α is the attenuation of the hold network, and the second pair is sized from its weight measured on the real network (comparator, hold and target caps). The filter is a switched-capacitor pair of integrators sharing one resistively loaded amplifier, which is powered only in the two cycles in which it integrates. Each integrator has its own PMOS input pair on the shared rppd loads, and the tail current is steered to the pair of the integrator in use, so that no gate capacitance carries charge from one integrator to the other.

## Blocks

| Block | File | Contents |
|---|---|---|
| sar_dac | cells/sar_dac.sp | 9-bit binary cap_cmim array a side (512 units of 5 µm × 5 µm with the dummy), bottom-plate switches and their drivers, top-plate reset to VCM |
| comparator | cells/comparator.sp | clock buffer, StrongARM latch with a main pair on the top plates and a second pair on f, output latch |
| loop_core | cells/loop_core.sp | loop amplifier with rppd loads, its power gate and trim mirror, filter, hold and target capacitors |
| loop_switches | cells/loop_switches.sp | residue, integrator, hold, target and calibration switches with their drivers |
| bowsar | cells/bowsar.sp | the macro: the four blocks and the sequencer, run through d_cosim |

Every control line from the sequencer enters an analog block through a buffer of its own. Where two switch groups must move in a fixed order, both are derived inside the block from the lines involved, with the break-before-make built in transistors, so that skew between sequencer outputs cannot reverse the order.

## Sign conventions

The top plates hold the DAC level minus the sampled input, so TOPP − TOPN = β·(Vdac − Vin), with β the top-plate attenuation. Code D (0 to 511, unsigned) puts D units of the P array on VREFP and the rest on VREFN. The N array takes the complement, and the dummy sits on VREFN in the P array and on VREFP in the N array. The differential DAC level is then (2D − 512)·VREF/512, and DOUT = D − 256 in two's complement.

| Quantity | Definition |
|---|---|
| r | residue x − y after the last bit, positive when TOPN is above TOPP |
| comparator out | 1 when (V(TOPN) − V(TOPP)) + g·(V(FP) − V(FN)) > 0, which keeps the bit under test |
| amplifier output | OUTP − OUTN is negative for positive r in both integrator phases |
| f | V(FP) − V(FN) = +α·u2 of the previous conversion, once the hold caps are flipped |

## Control lines

Cycle k runs from rising edge k to rising edge k + 1 of the buffered clock. Lines marked "fall" change on the falling edge, the rest on the rising edge.

| Line | Block | Asserted |
|---|---|---|
| dac_trk | sar_dac | bottom plates on INP and INN. The bottom switches open only after the top switch has opened, whichever line falls first, for up to about 12 ns of skew, and they close only after every bit has let go of its references. |
| dac_rst | sar_dac | top plates on VCM |
| dac_bit[8:0] | sar_dac | 1 puts the bit's P units on VREFP and its N units on VREFN |
| cmp_en | comparator | the comparator fires on the next rising clock edge |
| amp_en | loop_core | amplifier tail on |
| sel1 | loop_switches | tail on the X1 pair. Cs2a tracks the amplifier outputs. |
| sel2 | loop_switches | tail on the X2 pair |
| dump1 | loop_switches | Cs1 off the top plates and on X1. Otherwise Cs1 hangs on the top plates with its far plate on VCM. |
| dump2 | loop_switches | Cs2a and Cs2b dumped into X2. Otherwise Cs2b hangs on the top plates. |
| cal_tie | loop_switches | both Cs1 switches closed, which joins X1 to the top plates |
| cal_open | loop_switches | Ci1 and Ci2 off the amplifier outputs, which they otherwise never leave |
| vg_rst | loop_switches | X1 and X2 on VCM |
| hold_con | loop_switches | hold caps' free plates on the amplifier outputs |
| hold_trk | loop_switches | FP and FN on VCM |
| tgt_step | loop_switches | target caps stepped, so FP − FN moves by the target response |
| tgt_neg | loop_switches | reverses the target step |
| trim[4:0] | loop_core | tail = IBIAS·(24 + trim)/M |

The hold flip has no line of its own. loop_switches closes it a few nanoseconds after hold_con and hold_trk are both low, and opens it as soon as either rises.

## Conversion

| Cycle | Lines |
|---|---|
| 0 | dac_trk and dac_rst until the falling edge. dac_bit = 1_0000_0000 and cmp_en from the falling edge. |
| 1 to 9 | comparator fires on the rising edge. On the falling edge the decision is registered and dac_bit updated. cmp_en falls on the falling edge of cycle 9. |
| 10 | amp_en, sel1, dump1 |
| 11 | amp_en, sel2, dump2. hold_con and hold_trk until the falling edge, which releases the hold. |
| 12 | amplifier off from the rising edge. The hold is flipped until the next cycle 11. DOUT valid and DOUT_VALID high for the cycle. |

## Hold network

Each side has two hold caps of equal size. The straight cap Cha sits between FP and HP, and the flipped cap Chb between VCM and HQ. While the hold tracks (cycle 11), HP follows OUTP, HQ follows OUTN and FP sits on VCM. After the release on the falling edge of cycle 11, the flip puts HP on VCM and HQ on FP. FP then moves by [Cha·(VCM − OUTP) + Chb·(OUTN − VCM)]/C_FP, so

    f = FP − FN = −(Cha + Chb)/C_FP · (OUTP − OUTN),   and the common mode of FP and FN stays at VCM,

where C_FP is everything on FP. Both hold caps and the target cap have their far plates on driven nodes (VCM, or the target reference) while the comparator fires, so the latch's kickback is shared with about 0.55 pF a side and no plate of the network floats. The N side is the mirror image with OUTP and OUTN exchanged. With Cha = Chb = 250 fF, a 30 fF target cap, about 15 fF of route and about 60 fF of second-pair gate, α = (Cha + Chb)/C_FP ≈ 0.83.

The common mode matters because the two input pairs of the StrongARM share one tail. A gate common mode on FP and FN 100 mV above the top plates' would starve the second pair by more than a factor of ten in weak inversion. A single hold cap whose free plate is tied to VCM after the release leaves FP at VCM + α·(VCM − V_ocm), where V_ocm (0.25 to 0.55 V over the trim codes) is the amplifier's output common mode, so it is not used. The second pair's weight g is measured on this network with the comparator firing, and the pair is sized from that figure.

The amplifier goes off on the rising edge of cycle 12, half a cycle after the release, so the held value never depends on how fast the tail collapses.

## Calibration

The search measures the open-loop gain A of the amplifier against a target set by a capacitor ratio and VREF. Each measurement takes four set-up cycles and then its decisions.

| Step | Lines |
|---|---|
| C1 | amp_en, sel1, cal_open, vg_rst, cal_tie, hold_con, hold_trk. dac_rst with dac_bit at the rest code (260 for −Δ, 256 for +Δ). |
| C2 | vg_rst, dac_rst and hold_trk fall on the rising edge, so the hold takes the amplifier's output at zero input as its reference. dac_bit moves to the step code (256 for −Δ, 260 for +Δ) on the falling edge. |
| C3 | cal_tie falls and dump1 rises on the rising edge, so X1 keeps Cs1 and leaves the top plates. tgt_step (tgt_neg high for −Δ). dac_rst with dac_bit = 256 from the falling edge. |
| C4 | dac_rst falls and cmp_en rises on the falling edge. |
| C5 on | For −Δ, a 9-decision conversion from 256 gives D−. For +Δ, one decision with dac_bit = D−. amp_en, sel1, cal_open, dump1 and hold_con stay high until the measurement's last decision, and tgt_step until the next C1. |

In C1 and C2 X1 is joined to the top plates through both Cs1 switches, so the DAC step Δ = 4 LSB reaches the amplifier input as a voltage, k·β·Δ with

    k = C_top/(C_top + C_X1) ≈ 20.7 pF/(20.7 pF + 0.28 pF) ≈ 0.987.

The amplifier's input capacitance C_X1 (gate, overlap and Miller) moves k by well under 0.2% over the corners and the trim codes. In the first cut the step reached X1 as charge from Cs1, so k = Cs1/(Cs1 + C_X1) ≈ 0.59 and moved about ±6% between slow_cold and fast_hot.

During the decisions the amplifier stays on with its input held by Cs1 and X1's own capacitance, so HP is driven by the amplifier and FP is never left floating. The flipped caps stay on OUTN and take no part. FP moves by Cha·A·k·β·Δ/C_FP and the target step by Ctgt·1 V/C_FP, so C_FP drops out and the search nulls

    A·k·β·Δ·Cha = Ctgt·(VREFP − VREFN),

a ratio of MIM capacitors and of VREF. The target gain is set half a trim step above 8 V/V, plus the pair's compression at Δ (about 1.5% at tt), so that the search rounds to the nearest code. For each trim bit, MSB first, the logic converts the −Δ response to D−, then compares the +Δ response with the DAC preset to D−, and keeps the bit where the decision says that the gain is low. Comparator and amplifier offsets cancel between the two halves, and the second pair's weight g drops out.

A bit takes 18 cycles (4 + 9 and 4 + 1), so CAL_DONE comes about 94 cycles after reset release. One clear cycle follows the search (amp_en, sel1, sel2, vg_rst, hold_con, hold_trk), and the bypass path gets the same cycle before CAL_DONE.

## Trim

The NMOS mirror gives a tail of IBIAS·(24 + code)/M, with A = 8 V/V designed at code 12 at tt. A follows the tail as about I^0.6 (moderate inversion, and the output common mode rises with the current), so codes 0 and 31 give about 0.78 and 1.29 times the nominal gain and no step exceeds 2.5% of gain. The first cut's K = 35 spanned only 0.84 to 1.23 times, and fast_hot, which needs about 1.12 times, ended on code 31.

The mirror outputs are cascoded so that their drain voltage no longer follows VDDA, and the PMOS tail is long enough that a 60 mV supply step moves the gain by well under 1%. The power gate switches the PMOS mirror's gates.

## Calibration error budget

| Term | Bound |
|---|---|
| rounding to the nearest code, half the largest step near the found code | ±1.25% |
| truncation of D−, one LSB against 2·g·α·A·k·β·Δ (about 117 LSB) | ±0.45% |
| drift of k and of the compression at Δ over the corners | ±0.5% |
| frozen noise of one search decision, 3σ (amplifier noise sampled on the hold, hold kT/C, comparator noise) | ±1.5% |
| Total | ±3.7%, against 5% |

The frozen noise is an estimate from .noise and kT/C, since devices are silent in transient runs. With the step applied as a voltage on the 20.7 pF top plates, the sampled kT/C at X1 is about 14 µV, against about 100 µV on Cs1 alone in the first cut.

## Noise shaping on transistors

The convert bench adds conversions at an input a fraction of an LSB off a code centre. Its post-processing reads u1, u2, f and r of every conversion, fits the loop's coefficients to them, and prints the in-band NTF that those coefficients give with the second pair's measured weight. A converter whose filter is missing or at half weight fails that row.
