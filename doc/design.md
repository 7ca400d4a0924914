# Bowsar design notes

Bowsar is a differential noise-shaping SAR ADC on sg13_lv devices at 1.2 V. A 9-bit binary SAR quantizer is wrapped in a second-order error-feedback loop, so the quantizer decides on y = x + g·f + q, where f is the filtered residue of the previous conversions and g is the weight of the comparator's second input pair. With ideal capacitors g would be 2.53. The built filter needs g·α = p/b2b = 2.59 referred to the top plates at tt, where α is the attenuation of the hold network, and the second pair is sized from its weight measured on the real network (comparator, hold and target caps) while the latch fires. The filter is a switched-capacitor pair of integrators sharing one resistively loaded amplifier, which is powered only in the two cycles in which it integrates. Each integrator has its own PMOS input pair on the shared rppd loads, and the tail current is steered to the pair of the integrator in use, so that no gate capacitance carries charge from one integrator to the other.

## Blocks

| Block | File | Contents |
|---|---|---|
| sar_dac | cells/sar_dac.sp | 9-bit binary cap_cmim array a side (512 units of 5 µm × 5 µm with the dummy), bottom-plate switches and their drivers, top-plate reset to VCM |
| comparator | cells/comparator.sp | clock buffer, StrongARM latch with a main pair on the top plates and a second pair on f, each on its own tail, output latch |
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
| amp_en | loop_core, loop_switches | amplifier tail on. Cs2 stays on X2 only while it is high, and Cs1 returns to the top plates only while it is low. |
| sel1 | loop_switches | tail on the X1 pair. Cs2a tracks the amplifier outputs. Held until Cs1 has left X1. |
| sel2 | loop_switches | tail on the X2 pair, once the X1 tail and Cs2a are off (at once while vg_rst is high). Held until Cs2 has left X2. |
| dump1 | loop_switches | Cs1 off the top plates and on X1. Otherwise Cs1 hangs on the top plates with its far plate on VCM, from the fall of amp_en. |
| dump2 | loop_switches | Cs2b off the top plates and Cs2a and Cs2b dumped into X2, once the X1 tail and Cs2a are off. Otherwise Cs2b hangs on the top plates. |
| cal_tie | loop_switches | both Cs1 switches closed, which joins X1 to the top plates |
| cal_open | loop_switches | Ci1 and Ci2 off the amplifier outputs, which they otherwise never leave. Ccal joins X1. |
| vg_rst | loop_switches | X1 and X2 on VCM |
| hold_con | loop_switches | hold caps' free plates on the amplifier outputs, once the X1 tail and Cs2a are off (at once while cal_open or vg_rst is high) |
| hold_trk | loop_switches | FP and FN on VCM |
| tgt_step | loop_switches | target caps stepped: TP from VCM to VREFN and TN from VCM to VREFP, 1 V differential |
| tgt_neg | loop_switches | reverses the target step (TP to VREFP, TN to VREFN) |
| trim[4:0] | loop_core | tail = IBIAS·(24 + trim)/M |

The hold flip has no line of its own. loop_switches closes it a few nanoseconds after hold_con and hold_trk are both low, and opens it as soon as either rises.

loop_switches builds every order between its switch groups from the gate lines themselves. A group that must move after another waits for that group's gate line as well as for its own line, so skew between the sequencer's outputs can delay a group but never reverse an order. Each gate line closes its switches 0.5 to 1 ns after its last enabling input and opens them within 0.15 ns of the first disabling one. S1ON is the exception and lets go about 3 ns after the later of sel1 and the Cs1 group.

| Edge | First | Then | Hazard |
|---|---|---|---|
| start of cycle 10 | Cs1 off the top plates | Cs1 on X1 | top plates joined to X1 |
| start of cycle 11 | Cs1 off X1 | X1 tail off, Cs2a off the outputs, about 3 ns later | X1 follows the outputs through Ci1 while Cs1 is on it, and Cs1 carries part of u1 away. Cs2a would sample the outputs while the Cs1 switches' charge still moves them. |
| start of cycle 11 | X1 tail off, Cs2a off the outputs | Cs2t off VCM and Cs2b off the top plates, then X2 tail on, Cs2 on X2, hold caps on the outputs | an output joined to X2 or VCM through Cs2a, or moved while Cs2a samples it, and the two halves of Cs2a sampled at different instants |
| start of cycle 11 | Cs2b off the top plates | Cs1 back on the top plates, once amp_en has fallen | Cs1 pulls the residue about 2% towards VCM before Cs2b samples it |
| start of cycle 12 | Cs2 off X2 | X2 tail off, amplifier off | X2 follows the outputs through Ci2 while Cs2 is on it |
| hold_con and hold_trk rise | flip open | hold caps on the outputs, FP on VCM | outputs shorted to VCM and FP |
| hold release | hold caps off the outputs, FP off VCM | flip closed | u2 sampled after the flip has started |

At tt on the extracted core (a copy of the loop filter bench that records the gate lines) the X1 tail lets go 3.3 ns after Cs1, and the X2 tail, the hold caps and the dump into X2 follow 0.9 to 1.5 ns later, so integrator 2 starts 4.4 to 5.0 ns after the clock edge. The settle bench (extracted core) gives 89.6 ns and 62.8 ns for the two integrators at tt and 122.9 ns for integrator 2 at slow_cold, against 300 ns. The waits are lifted while vg_rst is high, because every node is then being reset, and the clear phase keeps both tails on. In calibration the hold follows hold_con alone (cal_open), because the search needs it on the powered amplifier. At C3 either order of cal_tie and dump1 leaves Cs1 and X1 at the top plates' voltage, and Ccal and the integrating caps move with cal_open only in set-up cycles that vg_rst resets. The target step and the opening of the tie share the edge of C3 with no order built, and with cal_tie 3 ns late the search's null moved by 0.2% (Design failures and their fixes, Switch skew).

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

where C_FP is everything on FP. Both hold caps and the target cap have their far plates on driven nodes (VCM, or the target reference) while the comparator fires, so the latch's kickback is shared with about 0.55 pF a side and no plate of the network floats. The N side is the mirror image with OUTP and OUTN exchanged. With Cha = Chb = 250 fF, a 30 fF target cap, about 15 fF of route and the second pair's gate, α = (Cha + Chb)/C_FP is 0.877 at tt (second_pair bench, schematic).

The common mode matters because the second pair's gate drive is set against the main pair's, whose gates sit on the top plates at VCM. A second pair whose gates sit higher loses current and weight (see Comparator). A single hold cap whose free plate is tied to VCM after the release leaves FP at VCM + α·(VCM − V_ocm), where V_ocm (0.25 to 0.55 V over the trim codes) is the amplifier's output common mode, so it is not used. The second pair's weight g is measured on this network with the comparator firing, and the pair is sized from that figure (see Comparator).

The amplifier goes off on the rising edge of cycle 12, half a cycle after the release, so the held value never depends on how fast the tail collapses. While it is off, its loads are opened and both outputs are clamped to VCM, so the open hold switches see almost no voltage across them while the flip holds f.

Each amplifier-side plate HP also carries 500 fF to VSSA. The latch lifts FP and FN by about 100 mV of common mode at every decision, and HP, reached from the amplifier only through a 1 µm switch, used to follow part of that kick by an amount that depended on the amplifier's output level. In calibration that level differs between the −Δ and +Δ measurements, so the comparator's offset no longer cancelled between them. HP goes to VCM at the flip, so these caps take no part in f.

All figures below are schematic, from runs made before the comparator got its separate tails and before the hold plates were measured with the real comparator (see Comparator for that). The settle bench (`signoff sim ... settle`) compares f after the flip with u2 at the release, with a 60 fF stand-in for the second pair.

| | tt | slow_cold | fast_hot |
|---|---|---|---|
| α = f/u2 after the flip | 0.830 | 0.839 | 0.819 |
| change of f as the amplifier goes off | 0.001% | 0.001% | 0.01% |
| change of f until the next cycle 11 | 0.003% | 0.002% | 0.04% |
| common mode of FP and FN against VCM | −2.5 mV | −2.1 mV | −3.0 mV |

The loop filter bench (`signoff sim ... loop_filter`) gives the filter's coefficients at the code that the search finds at each corner:

| | tt | slow_cold | fast_hot |
|---|---|---|---|
| p1 | 0.898 | 0.897 | 0.895 |
| b1 | 0.809 | 0.812 | 0.804 |
| b2a | 0.438 | 0.439 | 0.435 |
| b2b | 0.348 | 0.350 | 0.348 |
| p2 | 0.900 | 0.901 | 0.899 |
| α | 0.830 | 0.840 | 0.819 |

## Comparator

The comparator is a StrongARM latch on PMOS input pairs, with a clock buffer in front and an output latch behind. The main pair sits on the top plates and the second pair on FP and FN, and both pull on the same drains. Each pair has its own tail, and both tails are long and weak (L 4.16 µm). The second pair and its tail have 12 fingers against the main pair's 4, so with equal gate levels the second pair weighs 3.0. Every finger of a pair is 2 µm by 0.26 µm, and every tail finger 0.25 µm by 4.16 µm.

The latch's kickback lifts the common mode of FP and FN by 106 to 160 mV while it fires, and pulls it 78 to 172 mV below VCM as it resets, because FP carries only about 0.6 pF and the top plates 20 pF. The second pair then has less gate drive than the main pair. A tail shared by both pairs hands the current to the main pair (g = 1.86 for 13 fingers against 4 at tt), and a strong tail of its own sits in triode with 30 to 90 mV across it at slow_cold, where the same kick cuts its current (g = 1.68). A long tail keeps more voltage across itself, and the weight in operation stays within 10% of the ratio at every corner. doc/design_notes.md keeps the steps that led here.

The second_pair bench measures g on the real network. It drives a residue of ±8 mV through the filter, tracks, releases and flips the hold as in cycles 10 to 12, and then fires the comparator nine times as in cycles 1 to 9, with the main-pair input stepped between decisions. Three runs narrow the main-pair level that balances f for each sign, and g is the ratio of the two thresholds' difference to f's. The threshold moves by up to about 0.2 mV with the decisions that went before it, which sets the search's resolution of 0.16 mV.

| Figure (schematic) | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|
| second pair's weight g, latch firing on the hold network | 2.93 | 3.21 | 2.91 | second_pair |
| hold attenuation α | 0.877 | 0.883 | 0.869 | second_pair |
| g·α at the top plates (the filter needs 2.59 at tt) | 2.57 | 2.83 | 2.53 | second_pair |
| common mode of FP and FN against VCM while the latch fires, highest and lowest | +106, −125 mV | +160, −172 mV | +123, −78 mV | second_pair |
| offset without mismatch | −0.01 mV | −0.02 mV | 0.06 mV | second_pair |
| noise at the top plates, estimate from .noise | 0.62 mV | 0.58 mV | 0.71 mV | comparator |
| the same in LSB of the input (β = 0.950), limit 0.3 | 0.17 | 0.16 | 0.19 | comparator |
| clock to output for a 0.5 mV input | 5.6 ns | 9.0 ns | 4.4 ns | comparator |
| charge from VDDA per decision | 0.39 pC | 0.29 pC | 0.52 pC | comparator |

The noise is an estimate for a clocked circuit: the white input-referred density of the front end with its drains held at 0.2 V, over a noise bandwidth of 1/(2·t_int), where t_int is the integration time of the transient. The offset from mismatch is a hand estimate from the kit's threshold matching (2.2 mV·µm/√(WL) for sg13_lv_pmos): 2.2 mV σ from the main pair and 1.2 mV from the second pair, which counts 3.6 mV at the top plates through g, so about 4.2 mV σ (1.1 LSB) in all. A static offset shifts every code alike, and the calibration cancels it between its two halves. The tails' ratio moves g by about 0.8% σ. The dac_comparator bench converts its input to code 333 at all three corners.

## Calibration

The search measures the open-loop gain A of the amplifier against a target set by a capacitor ratio and VREF. Each measurement takes four set-up cycles and then its decisions.

| Step | Lines |
|---|---|
| C1 | amp_en, sel1, cal_open, vg_rst, cal_tie, hold_con, hold_trk. dac_rst with dac_bit at the rest code (260 for −Δ, 256 for +Δ). |
| C2 | vg_rst, dac_rst and hold_trk fall on the rising edge, so the hold takes the amplifier's output at zero input as its reference. dac_bit moves to the step code (256 for −Δ, 260 for +Δ) on the falling edge. |
| C3 | cal_tie falls and dump1 rises on the rising edge, so X1 keeps Cs1 and leaves the top plates. tgt_step (tgt_neg high for −Δ). dac_rst with dac_bit = 256 from the falling edge. |
| C4 | dac_rst falls on the rising edge, and cmp_en rises on the falling edge. |
| C5 on | For −Δ, a 9-decision conversion from 256 gives D−. For +Δ, one decision with dac_bit = D−. amp_en, sel1, cal_open, dump1 and hold_con stay high until the measurement's last decision, and tgt_step until the next C1. |

In C1 and C2 X1 is joined to the top plates through both Cs1 switches, so the DAC step Δ = 4 LSB reaches the amplifier input as a voltage, k·β·Δ. A calibration cap Ccal of 2 pF a side (cap_cmim, far plate on VCM) sits on X1 whenever cal_open is high, so

    k = C_top/(C_top + C_X1) ≈ 20.7 pF/(20.7 + 2.55) pF ≈ 0.89,

where C_X1 (Ccal, Cs1 and the amplifier's input) is 2.55 pF at tt in the noise bench. This is a ratio of MIM capacitors, apart from 0.15 pF of gate and switch, and the target absorbs it. The Cs1 and Ccal switches are 4 µm wide, so that X1's 2.7 pF settles to 0.01% in the 385 ns between the step and the opening of the tie at slow_cold.

During the decisions the amplifier stays on with its input held by Cs1, Ccal and X1's own capacitance, so HP is driven by the amplifier and FP is never left floating. The flipped caps stay on OUTN and take no part. FP moves by Cha·A·k·β·Δ/C_FP and the target step by Ctgt·1 V/C_FP, so C_FP drops out and the search nulls

    A·k·β·Δ·Cha = Ctgt·(VREFP − VREFN),

a ratio of MIM capacitors and of VREF. For each trim bit, MSB first, the logic converts the −Δ response to D−, then compares the +Δ response with the DAC preset to D−, and keeps the bit where the decision says that the gain is low. Comparator and amplifier offsets cancel between the two halves, and the second pair's weight g drops out. A bit takes 18 cycles (4 + 9 and 4 + 1). A clear phase of three cycles follows the search (amp_en, sel1, sel2, vg_rst, hold_con and hold_trk, the hold released on the falling edge of the last cycle), and CAL_DONE rises on the edge that ends it, 96 cycles after reset release. The bypass path gets the same clear phase, so CAL_DONE comes 6 cycles after the release there. The clear lasts three cycles because at slow_cold the virtual grounds leave the search's last state with a time constant of about 300 ns, and one cycle left f 11 mV off at the first decision (doc/design_notes.md, Calibration).

The search ends on the highest code whose response is below the null. Ctgt = 27.0 fF puts the null at a static gain of 8.07 V/V at tt, which is 8 V/V plus half the trim step near the found code (0.9%), so that the search rounds to the nearest code. The response that the search sees is smaller than the static gain by the pair's compression at Δ (0.45% at tt), and Ctgt absorbs it, so in terms of the response the null sits at 8·(1 + 0.009)·(1 − 0.0045) V/V. The DAC stand-in of the loop filter bench carries 250 fF of top-plate parasitics, so that its step at X1 (13.45 mV at tt) matches the converter's.

The loop filter bench runs the same search on loop_core and loop_switches with stand-ins for the DAC and the comparator, taking each decision as the sign of f(+Δ) − f(−Δ). It then compares the response that the search saw with the static gain at the found code, and repeats the two measurements with the real comparator on FP and FN to find where each balances. All figures are schematic.

| Loop filter bench | tt | slow_cold | fast_hot |
|---|---|---|---|
| code found | 13 | 6 | 26 |
| static gain at that code | 7.98 V/V | 7.95 V/V | 7.99 V/V |
| response the search saw against the static gain | −0.45% | −0.58% | +0.61% |
| static gain at which the search balances | 8.065 V/V | 8.042 V/V | 8.031 V/V |
| step at X1, k·β·Δ | 13.45 mV | 13.49 mV | 13.39 mV |
| drift of f(−Δ) over the nine decisions | 52 µV | 12 µV | 448 µV |
| comparator balances for f = ±1.0, ±1.0, ±0.5 mV | ±3.25 mV | ±2.14 mV | ±2.92 mV |
| mean of the two balances (offset left by the kick) | 0.0 mV | 0.01 mV | 0.0 mV |

The null moves by 0.4% between the corners. The first cut's step reached X1 as charge from Cs1, so k = Cs1/(Cs1 + C_X1) ≈ 0.59 moved by about ±6% between slow_cold and fast_hot, and the search landed 8.7% off at tt.

The cal bench runs the whole converter from reset release through the search. Later analyses of the same run, which keep its mismatch, load the found code, the search's last trial code, code 12 and both ends through the bypass path, and stop the clock after the falling edge of cycle 10 of the first conversion. The amplifier is then on in integrator 1 with X1 on Cs1 alone, and bench sources drive X1 through 1 kΩ by +1 mV and then −1 mV differential. These sources name the flattened nodes xdut.x1p and xdut.x1n and exist only in the later analyses (a `.if` on a parameter that `alterparam` sets). At tt the gain read this way at code 13, 7.980 V/V, equals the loop filter bench's static gain at that code to four digits, which shows that ngspice joins them to the converter's nodes.

| Cal bench (`signoff sim ... cal`), schematic loop_core, Ctgt 27 fF | tt | slow_cold | fast_hot |
|---|---|---|---|
| code found | 13 | 6 | 27 |
| gain error at the found code (cal_gain) | 0.25% | 0.67% | 1.69% |
| gain error at code 12 (cal_untrimmed) | −2.05% | +12.2% | −17.8% |
| gain at code 0 | 5.88 V/V | 6.78 V/V | 4.89 V/V |
| gain at code 31 | 10.08 V/V | 11.43 V/V | 8.40 V/V |
| response of the last trial against its static gain | −0.45% (code 13) | −0.54% (code 7) | −0.17% (code 27) |
| largest second-pair input during the search | 8.0 mV | 18.1 mV | 10.7 mV |
| main-pair input at the first decision of each conversion | 0.17 mV | 0.21 mV | 0.09 mV |

On the extracted loop_core the routes of FP and TP add about 1 fF to Ctgt, and the search at tt found code 15 (3.2%). Ctgt is therefore drawn at 26.0 fF. On the extracted core with it, `signoff sim ... cal` found code 13 at tt (0.29%, gain 7.98 V/V, untrimmed −2.1%) and code 26 at fast_hot (0.73%, gain 8.06 V/V, untrimmed −17.8%, code 31 at 8.40 V/V), with the largest second-pair input 9.7 and 11.2 mV. slow_cold and the mismatch draws were not run on the extracted core before the sign-off run.

With mismatch (`signoff sim ... cal --samples 5`, five draws at tt) the search found codes 12, 15, 14, 11 and 14, with gain errors of 0.55, 0.41, 0.04, 0.10 and 0.54%, against untrimmed errors of +0.55, −5.49, −3.69, +1.84 and −4.24%. In every draw the response of the last trial lies 0.43 to 0.45% below its static gain, as it does without mismatch, which shows that the later analyses keep the run's mismatch. The fifth run stopped with "timestep too small" at a falling clock edge of a decision cycle in its code-0 gain analysis, after the search, so sign-off voided it. Its figures come from its analyses that completed.

With the cal bench at chgtol = 3e-16 and its search analysis ending one clock period after CAL_DONE, `signoff sim signoff/bowsar.toml cal` on the extracted core ran every corner and every draw through, and the sign-off run with the three-cycle clear phase (README, run A) gave the same codes and figures. The corners found codes 13, 6 and 26, as before. The five draws at tt found codes 12, 14, 12, 12 and 11, with gain errors of 0.06, 0.96, 1.89, 0.55 and 1.51% and untrimmed errors from −4.53 to +0.10%. Over the draws the gain at code 0 lies between 5.69 and 6.06 V/V and at code 31 between 9.91 and 10.27 V/V.

## Trim

The NMOS mirror gives a tail of IBIAS·(24 + code)/2. Its reference is 8 units of 1 µm × 2 µm in a stacked pair of diodes, whose upper device biases the cascode of the outputs, so every output unit sees its own gate voltage as drain voltage. The outputs are 24 fixed units and 1, 2, 4, 8 and 16 switched units, each group one instance, so it draws mismatch from its whole area. The PMOS mirror above it is 1:4, from a diode of 2 fingers to a tail of 8, and its gates are the power gate: they go to VDDA when the amplifier is off, while the NMOS mirror keeps running into VDDA through an NMOS switch. The NMOS mirror and its switches have 14 transistors, against 50 in the first cut, and loop_core has 63 against 102.

The pair's tail has little headroom at slow_cold. The input pair's sources sit at VCM + VSG, about 0.94 V, so the tail keeps only about 0.13 V of VSD at 1.08 V and is close to triode. The diode of the tail mirror is therefore replica-biased: its drain is held at VCM plus the VSG of a replica input device at the pair's current density, behind a replica of the steering switch, so the diode and the tail see the same VSD at every supply, in or out of saturation, and the ratio holds.

A follows the tail as about I^0.6, and the output common mode rises with the current. Without help the common mode reached 0.57 V at fast_hot near code 31, the pair's drains came within 0.24 V of its sources, and the gain peaked at code 28 and fell beyond it. Each output therefore sinks a fixed 2 µA beside its load. The gain is still gm·R, but the common mode drops by about 90 mV. While the amplifier is off the sinks draw their 4 µA from VCM through the output clamps.

We chose M = 2 so that slow_cold and fast_hot land about equally far from the ends of the range, 6 codes above code 0 and 5 below code 31 in the loop filter bench, and at codes 6 and 27 in the cal bench. The nominal gain is then 8 V/V at code 13 at tt. The figures come from the loop filter bench and are schematic. The supply step goes up at slow_cold and down elsewhere, so it stays inside 1.08 to 1.32 V.

| | tt | slow_cold | fast_hot |
|---|---|---|---|
| static gain at code 0 | 5.88 V/V | 6.78 V/V | 4.87 V/V |
| static gain at code 12 | 7.84 V/V | 8.98 V/V | 6.52 V/V |
| static gain at code 31 | 10.08 V/V | 11.43 V/V | 8.38 V/V |
| code found by the search | 13 | 6 | 26 |
| gain change for a 60 mV supply step at that code | −0.14% | +0.11% | −0.46% |
| tail VSD at that code, before and after the step | 306, 246 mV | 136, 196 mV | 489, 431 mV |

The largest trim step is 3.3% of gain (code 0 to 1 at fast_hot), and at the found codes the next step is 1.0 to 2.3%. The first cut lost or gained about 3.6% of gain for the same supply step, because its tail followed VDDA into triode.

| Sign-off benches (`signoff sim`), extracted loop_core | tt | slow_cold | fast_hot |
|---|---|---|---|
| stability: worst phase margin, codes 0 and 31, both integrators | 104.2° | 102.4° | 107.1° |
| settle: integrator 1 and integrator 2 to 1%, ordered loop_switches | 89.6, 62.8 ns | 79.4, 122.9 ns | 85.5, 54.4 ns |
| settle: tail VSD in integrator 1 and 2 | 304, 303 mV | 126, 126 mV | 507, 506 mV |
| supply: code shift across the 60 mV step, code 12 loaded | 0.125 LSB | 0.125 LSB | not run |
| supply: static gain change at code 12 across the same step | −0.12% | +0.12% | not run |
| power: analog supply and references while converting | 14.2 µW | | |

The supply and power runs were made before the target cap was redrawn and before loop_switches built its switch order, on Magic's extracted loop_core.

## Crossings of the ranges

The specification's ranges also allow slow transistors at 1.08 V and 85 °C and fast ones at 1.08 V and 0 °C. We ran each block's shortest bench there once with `make hand-NAME CORNER=slow_hot` and `CORNER=fast_cold_low`, with the passives at the opposite extreme to the transistors (bcs with ss, wcs with ff). These runs are schematic, loop_core included, and they are not part of the sign-off.

| Block bench, figure | slow_hot | fast_cold_low |
|---|---|---|
| comparator: all seven decisions right (main, second pair, sum, disabled) | yes | yes |
| comparator: clock to output at 0.5 mV | 9.3 ns | 5.9 ns |
| comparator: noise at the top plates, estimate from .noise | 0.73 mV (0.20 LSB) | 0.58 mV (0.16 LSB) |
| dac_settle: full-scale track error, bottom and top plates | 0.0026, 0.0008 LSB | 0.0015, 0.0002 LSB |
| dac_settle: first code and MSB update | 0.0045, 0.0009 LSB | 0.0067, 0.0018 LSB |
| dac_settle: top switch ahead of the gates and references | 0.50, 2.03 ns | 0.31, 1.27 ns |
| amp_gain: open-loop gain at codes 12 and 31 (slow_hot) or 0 (fast_cold_low) | 6.26, 8.25 V/V | 9.10, 6.88 V/V |
| settle: integrator 1 and 2 to 1% | 51, 81 ns | 49, 71 ns |
| settle: α of the flipped hold, hold droop | 0.840, 0.0003% | 0.858, 0.001% |

Every block works at both crossings. The trim range is tightest at slow_hot, where code 31 gives 8.25 V/V against the 8 V/V target. The loop_filter bench's search ends there on code 29 (static gain 8.06 V/V at that code, `make hand-loop_filter CORNER=slow_hot`), two codes inside the top of the range. At tt codes 0 and 31 give 5.88 and 10.08 V/V.

## Calibration error budget

| Term | Bound |
|---|---|
| rounding to the nearest code, half the largest step near the found code | ±1.25% |
| truncation of D−, one LSB against the +Δ/−Δ difference of about 140 LSB at the comparator | ±0.4% |
| drift of k·β and of the pair's compression at Δ (about 1.8% at 0 °C and 1.1% at 85 °C) over the corners | ±0.7% |
| gain read at the pair's offset point instead of at balance | 0.2% |
| frozen noise of one search decision, 3σ (kT/C on X1 and on the hold, amplifier noise at the reference and at each decision, comparator noise) | ±1.5% |
| Total | ±4.1%, against 5% |

The frozen noise is an estimate from .noise and kT/C, since devices are silent in transient runs. The cal_noise bench (`signoff sim ... cal_noise`) makes it for one decision at the code that the search finds at each corner. Every term enters twice, from the −Δ conversion and from the +Δ compare, against a signal of 2·k·β·Δ at X1. The amplifier's noise reaches f through the hold switches and is taken from 100 kHz up, since slower noise is common to a measurement's reference and its decision. The comparator's noise is its input stage's density over a bandwidth of 1/(2·t_int), as in the comparator bench.

| 3σ, % of gain | tt | slow_cold | fast_hot |
|---|---|---|---|
| kT/C on X1 (2.57, 2.81, 2.34 pF) | 0.87 | 0.80 | 0.99 |
| kT/C on the hold (C_FP 346, 374, 319 fF) | 0.41 | 0.38 | 0.46 |
| amplifier and hold switches, at f (233, 242, 260 µV) | 0.87 | 0.90 | 0.96 |
| comparator (614, 573, 706 µV at the main pair) | 0.54 | 0.51 | 0.62 |
| total | 1.41 | 1.36 | 1.58 |

The figures come from `signoff sim signoff/bowsar.toml cal_noise` at each corner with loop_core extracted and the comparator and loop_switches schematic, at the codes that the cal bench finds (13, 6 and 26). The total is above its 1.5% budget at fast_hot, where the X1 and amplifier terms are the largest. Three attempts to close it are recorded in doc/records/ and in the design notes. The other measured terms are below theirs: the null moves by 0.4% between the corners against ±0.7%, and the largest step next to a found code is 2.3% (±1.15%) against ±1.25%.

## Noise shaping on transistors

The shaping bench runs twelve conversions from reset release with the trim loaded: two warm-up conversions at −1/4 FS and then ten at 0.37 LSB above +1/4 FS. At a code centre the loop's states barely move, and off it the codes alternate between 64 and 65, so the states of those conversions carry the loop's dynamics. The convert bench keeps its 24 conversions at the code centres, where the code error is judged, and the two runs go side by side.

For every valid code the post script reads the loop's states.

| State | Read as | When |
|---|---|---|
| r | V(TOPN) − V(TOPP) | 20 ns before SEL1 rises (Cs1 takes the residue) |
| u1 | V(OUTN) − V(OUTP) | 20 ns before SEL1 falls |
| u2 | V(OUTN) − V(OUTP) | 20 ns before HOLD_CON falls (the hold's release) |
| f | V(FP) − V(FN) | in the middle of the DOUT_VALID pulse, after the flip |

It fits u1[n] = p1·u1[n−1] + b1·r[n], u2[n] = p2·u2[n−1] + b2a·u1[n] + b2b·r[n] and f[n] = α·u2[n] by least squares, each with a constant for offsets, and prints the worst residual of the three in % of the spread of what each one fits. The in-band NTF is

    NTF(z) = (1 − p1·z⁻¹)(1 − p2·z⁻¹) / [1 + (G·(b1·b2a + b2b) − p1 − p2)·z⁻¹ + (p1·p2 − G·b2b·p1)·z⁻²],   G = g·α,

and the figure is its largest magnitude from DC to 2 kHz at 100 kS/s. α comes from the fit. g is measured in a second analysis of the same run: the amplifier outputs are driven from the bench through 1 kΩ to ±6 mV about VCM, turned over in every conversion, so that the hold carries f of about ±10 mV, and four conversions at −1/4 FS, a code centre, balance those on their top plates. Then g = −Δr/Δf, and the one-LSB window of each residue leaves g within about 6%. A larger drive reads g high: with f at ±35 mV the main pair balanced 160 mV and g read 4.8 at tt, because the main pair compresses long before the second pair does. In normal operation f stays within about ±1.5 mV (convert at tt). The conversions' own residues pin g only loosely, because f spans less than one LSB there. In a loop model of the convert bench's former 32 conversions, a fit of that window put g from 11% below to 42% above its true value. A fitted loop with a pole on or outside the unit circle, states that do not move, or a missing node fails the bench.

| Figure | tt |
|---|---|
| ntf_db, in-band NTF | −32.5 dB |
| fit_residual_pct, worst recursion residual | 0.23% |
| fitted p1, b1 | 0.896, 0.817 |
| fitted p2, b2a, b2b | 0.889, 0.449, 0.358 |
| fitted α | 0.868 |
| g from the weight run, and g·α | 3.05, 2.64 |

The column comes from `signoff sim signoff/bowsar.toml shaping --corner tt` with Magic's extracted loop_core (before its fingers were joined, which changes no figure) and schematic loop_switches before the switch-order change. Earlier runs of the same check inside the convert bench, on schematic loop_core, gave −32.3 dB at tt and −31.0 dB at fast_hot with the trim loaded at code 12, where the gain is 13% low.

The rows are `shaping: shaping.ntf_db ≤ −29 dB` and `shaping_fit: shaping.fit_residual_pct ≤ 5%`, at tt only, since they judge the loop's structure, which every corner shares, and the loop_filter bench gives the coefficients at the other corners. With the loop filter's coefficients at each corner and the measured g·α, the designed loop gives −31.8 to −33.6 dB over a 5% gain error after trim, and −31.0 dB untrimmed at fast_hot. A missing filter (f = 0) gives 0 dB, the second pair at half weight −25.0 to −27.6 dB, and the filter's weights halved −20.7 to −22.5 dB. tests/test_shaping.py does this arithmetic, with a gain model in which 1 − p = 1/(A·Ci/Cs + k) and an integrator's input weights add up to A·(1 − p).

The check sees faults that leave the codes alone. Before loop_switches built its switch order, DUMP1, DAC_TRK and HOLD_TRK 3 ns late (`make convert-skew`, tt, schematic) left all 32 codes as they were, while the fit gave p1 = 0.51 with a 10.5% residual and an in-band NTF of −24.8 dB, so both rows failed (doc/design_notes.md, Switch skew). With the switch order built into loop_switches, `make shaping-skew` with the same three lines late gives −32.8 dB and a 0.05% residual, with p1 = 0.897.

## Behavioural model

The model (model/, numpy and scipy) follows the converter one conversion at a time with the loop's own equations. It runs the records that are too long for transistors, and the sndr row judges its SNDR.

    top[n] = β·x[n] + e_dac[n]
    D[n]   = SAR(top[n] + g·f[n−1] + V_os), on the DAC's own bit weights, with e_cmp drawn at every decision
    r[n]   = top[n] − y(D[n])
    u1[n]  = p1·u1[n−1] + b1·(r[n] + e_cs1[n] + e_flicker[n]) + e_u1[n]
    u2[n]  = p2·u2[n−1] + b2a·u1[n] + b2b·r[n]
    f[n]   = α·u2[n] + e_hold[n]

y(D) is the DAC level of code D from the bit weights, so a weight error enters unshaped, while DOUT is read with the nominal binary weights. The comparator's offset V_os sits where the quantization error does, and the loop holds the mean code within |NTF(DC)| = 1% of it, so a static comparator offset barely moves the code. A shift of the top plates (the supply model's `shift`) moves it in full. The amplifier's gain enters through the filter coefficients, and `loop.at_gain` scales them for another gain with 1 − p = 1/(A·Ci/Cs + k).

| Source | Enters at | How the sndr bench makes it |
|---|---|---|
| DAC sampling, e_dac | top plates, once a conversion | kT/C of the top-plate capacitance from an AC run of sar_dac |
| Cs1 sampling, e_cs1 | integrator 1's input | .noise across Cs1 hanging on the top plates, every frequency |
| amplifier and Cs1 transfer, e_u1 | u1 | .noise across Ci1 in conversion cycle 10, from 50 kHz up (estimate for a clocked circuit) |
| amplifier flicker, e_flicker | integrator 1's input | .noise density at 1 Hz at X1, drawn as 1/f noise |
| hold, e_hold | f | kT/C of C_FP from the cal_noise bench |
| comparator, e_cmp | top plates, every decision | the cal_noise bench's estimate from .noise |

Noise at u2 is not simulated. The first integrator's zero shapes it, and in the model the rms of e_u1 placed at u2 instead costs 10.7 dB less SNDR at tt (93.8 against 83.1 dB alone).

The SNDR is taken on 16,384 conversions after 64 warm-up conversions, for a coherent −3 dBFS sine of 49 cycles (299.1 Hz), with no window. Signal is the tone's bin, and noise and distortion are every other bin from the first to 2 kHz (bins 1 to 327). A window's sidelobes would set a floor near 93 dB (doc/design_notes.md, Behavioural model).

### Trim in the model

The search is simulated with the noise of its compares. At every trial code the static gain is compared with the null, the gain at which a compare balances, times 1 + σ·z, and the bit is kept where the result says that the gain is low. σ is a third of the cal_noise bench's 3σ figure. `trim.code_odds` gives the chance of every code from the 32 paths through the five compares, and the tests compare it with 20,000 simulated resets. With a gain law of I^0.6 on the tail, the null at 8.07 V/V and 2.9% rms per compare, 1.7% of resets end outside 5%. At the budget's 0.5% rms none of 20,000 does.

### The sndr bench

`python3 -m model.sndr` runs once for each corner and sample. It simulates the blocks with the corner's header and the configuration's netlist, so every parameter comes from this corner and draw.

| Run | Figures | Settings beyond the header's |
|---|---|---|
| dac_weights | the nine bit weights, β and the top-plate capacitance (AC of sar_dac, every unit cap its own instance) | noopiter |
| sndr_gain | loop amplifier gain at all 32 codes in one DC sweep (loop_core) | noopiter |
| sndr_balance, at the code nearest 8 V/V | the −Δ/+Δ swing with the target step (closed-up transient), the target's transfer to f, flicker, e_u1 and Cs1's noise | reltol 3e-3, 20 ns maximum step |
| cal_noise, at the same code | frozen noise of a compare, comparator noise, the pairs' gm ratio as g, C_FP | noopiter, latch timed at a 10 ns maximum step |
| sndr_frames, at the code the search found | p1, b1, p2, b2a, b2b and α from three closed-up frames | reltol 3e-3, 100 ns maximum step |

The balance and the frames make no comparator decision, so they run at reltol 3e-3 instead of the header's 1e-4, which the latch's regeneration needs. chgtol stays at 1e-15, because the small nodes of the switches move b2a and b2b by more than 1% at 1e-14. On the decks of tt draw 1 these settings leave every coefficient within 0.06% and the null within 0.01% of the header's settings (doc/design_notes.md, CPU time of the sndr bench). cal_noise keeps its own settings apart from the latch's maximum step (the comparator_step parameter), which moves t_int by 0.01%. The other decks skip the direct iterations of their operating points, which always fail there before gmin stepping converges.

The null comes from the balance run as A·(1 − s/(s + 2·T·VREF)), where s is the swing with the target and T its transfer to f. The search then runs in the model with a seed drawn from the corner and sample, and the frames are simulated at the code that it found. The frames are four cycles long (a clear cycle, then track and residue, integrator 1, integrator 2 with the hold, amplifier off), because the filter only holds its state through the nine decisions. At tt they give coefficients within 0.4% of the 13-cycle frames of the loop_filter bench (b1 0.806 against 0.810, α 0.8516 against 0.8516). The frames run a second time from the same operating point with the residues reversed, and every state is half the difference of the two runs, so the amplifier's and the switches' offsets drop out, which the loop_filter bench's solve has no term for. The third frame's u1 must follow the recursion of the first two within 2%. loop_core is the first instance of every deck, so that every run draws the same mismatch for it. The gain run has loop_core alone, whose outputs loop_switches loads by 0.9% at fast_hot (6.58 against 6.52 V/V at code 12), so the gain table is scaled to the balance run's gain at its code, and a ratio more than 3% from one stops the bench.

g is the ratio of the comparator pairs' transconductance with equal gate levels (3.0 at every corner), not the weight on the hold network with the latch firing (2.93, 3.21 and 2.91 in the second_pair bench), which costs too much here.

Figures of `python3 -m model.sndr` at the nominal corners without mismatch, on schematic loop_core, run outside the sign-off command with the header that sign-off writes for the corner. The slow_cold and fast_hot columns come from the bench before its frames had a reversed run, which at tt gives the same figures to four digits, and before the gain table was scaled to the balance run, which at fast_hot moves the table by 1.1% and the null by about 1%. The mismatch draws below have both.

| | tt | slow_cold | fast_hot |
|---|---|---|---|
| sndr_db | 79.9 dB | 81.5 dB | 78.8 dB |
| code found, gain error | 11, −3.9% | 5, −3.0% | 23, −2.5% |
| null | 7.76 V/V | 7.74 V/V | 7.81 V/V |
| compare noise, rms | 0.47% | 0.46% | 0.53% |
| p1, b1 | 0.895, 0.803 | 0.888, 0.808 | 0.895, 0.800 |
| p2, b2a, b2b | 0.897, 0.437, 0.346 | 0.907, 0.427, 0.357 | 0.898, 0.435, 0.346 |
| α, g·α | 0.852, 2.55 | 0.860, 2.58 | 0.842, 2.52 |
| e_dac, e_cs1, e_u1, e_hold (µV rms) | 20, 145, 144, 157 | 18, 132, 133, 144 | 23, 167, 169, 178 |
| comparator, flicker at 1 Hz | 614 µV, 7.5 µV/√Hz | 573 µV, 7.2 µV/√Hz | 706 µV, 8.2 µV/√Hz |

With mismatch, `signoff sim signoff/bowsar.toml sndr --corner tt,slow_cold,fast_hot --samples 2 --schematic` gives, on schematic loop_core:

| Draw | tt | slow_cold | fast_hot |
|---|---|---|---|
| sndr_db, draw 1 | 79.6 dB | 80.7 dB | 79.0 dB |
| sndr_db, draw 2 | 80.2 dB | 81.0 dB | 78.7 dB |
| code found, gain error | 12, −3.2% and −3.5% | 5 and 6, −4.3% and −2.9% | 23, −4.2% and −4.8% |
| null | 7.75, 7.77 V/V | 7.73, 7.75 V/V | 7.72, 7.74 V/V |
| MSB weight error | −0.032, −0.009 LSB | −0.032, −0.010 LSB | −0.031, −0.009 LSB |
| gain run against balance run | 0.9998 | 1.0000 | 0.989 |

These schematic runs were made with the header's settings in every deck, before the loop decks were loosened, and each cost 109 to 148 CPU seconds.

On the configuration as sign-off simulates it, with loop_core's extraction, the null moves to where the target cap was drawn for, and the search in the model lands where the cal bench's search on transistors does. The figures below come from `signoff sim signoff/bowsar.toml sndr -j 3`, all three corners and 20 draws each, after `make layout extracted`.

| Extracted loop_core, draws 1 and 2 | tt | slow_cold | fast_hot |
|---|---|---|---|
| sndr_db | 79.85, 80.37 dB | 80.67, 80.96 dB | 79.19, 79.05 dB |
| code found, gain error | 13 and 14, +0.84% and −0.44% | 5 and 7, −2.21% and −1.07% | 27, +1.55% and −0.45% |
| null | 8.052, 8.045 V/V | 8.004, 7.998 V/V | 8.032, 8.023 V/V |
| p1, b1, p2 | 0.900, 0.823, 0.890 | 0.895, 0.819, 0.892 | 0.901, 0.822, 0.891 |
| b2a, b2b, α | 0.455, 0.357, 0.843 | 0.447, 0.358, 0.852 | 0.453, 0.358, 0.833 |

| CPU seconds, draws 1 and 2 | tt | slow_cold | fast_hot |
|---|---|---|---|
| dac_weights | 4.0, 3.4 | 3.1, 3.6 | 4.0, 3.7 |
| sndr_gain | 4.5, 4.8 | 5.0, 4.2 | 3.2, 2.8 |
| sndr_balance | 13.9, 14.3 | 12.3, 11.2 | 14.6, 12.0 |
| cal_noise | 9.2, 11.0 | 13.0, 15.5 | 16.9, 14.2 |
| sndr_frames | 22.8, 21.0 | 18.9, 16.5 | 23.5, 19.1 |
| in all, model included | 55.0, 55.0 | 52.8, 51.3 | 62.8, 52.2 |

Three runs of the bench and two other ngspice jobs shared the machine, so a deck's CPU time varies by about a third from run to run. With the header's settings in every deck, the same draws at tt and fast_hot had cost 114 to 155 CPU seconds, and they gave the same sndr_db within 0.01 dB, the same codes, the null within 0.01%, every coefficient within 0.21% (b2a at fast_hot) and the amplifier's noise in u1 within 0.7%.

| 20 draws | tt | slow_cold | fast_hot |
|---|---|---|---|
| sndr_db, worst | 75.95 dB (draw 6) | 76.26 dB (draw 6) | 75.63 dB (draw 6) |
| sndr_db, best | 81.29 dB | 81.28 dB | 79.89 dB |
| draws below the 78 dB stretch goal | 6 | 4 | 7 |
| codes found | 11 to 15 | 4 to 7 | 23 to 29 |
| CPU seconds a run | 46.4 to 60.9, mean 54.8 | 46.5 to 76.2, mean 63.5 | 48.2 to 65.6, mean 56.8 |

Every one of the 60 draws meets the 70 dB limit. The whole run took 58 CPU minutes in 20 minutes on three cores. Each seed draws the same mismatch at every corner, so draws 6, 8 and 5 are among the lowest four at all three. The spread between draws has not been traced to its sources. The loop transients (frames and balance) and cal_noise take about four fifths of a run, and the switch edges of loop_switches, not the simulated time, set their cost. A run costs 46 to 76 CPU seconds against the 40 seconds that were aimed for (doc/design_notes.md, CPU time of the sndr bench).

On schematic loop_core the null sits 3.7% low, because Ctgt is drawn for the extracted routes (Calibration), so the search ends two codes low. Each source alone gives 84.8 dB (Cs1), 83.1 dB (e_u1), 87.2 dB (flicker), 99.2 dB (DAC), 99.6 dB (hold) and 101.4 dB (comparator) at tt.

### Parameter files

Every run of the sndr bench writes parameters.json in its own folder, and `model.converter.load(path)` reads it back into the Converter that gave the run's sndr_db. `model.converter.load_trim(path)` returns the trim table, and a file without one gives None.

| Key | Contents |
|---|---|
| converter | weights (LSB, MSB first), beta, loop (p1, b1, p2, b2a, b2b, alpha), g, ratios, noise (dac, residue, amplifier, second, hold, comparator in V rms, flicker in V/√Hz at 1 Hz), supply (shift, gain), offset |
| trim | gains at every code (V/V, scaled to the balance run), null (V/V), sigma (rms of one compare as a fraction of the gain) |
| code | trim code that the model's search found |
| sndr_db | the run's SNDR |
| corner, seed | sign-off's corner and mismatch seed |

`model.sndr.converter_at(folder, spent, code=None, rng=None)` runs the block decks in a folder and returns the Converter with the run's figures. With a trim code it skips the gain sweep and the search, and the balance, cal_noise and frames runs take place at that code.

### Model against transistors

The convert bench's post runs the model on the bench's own input sequence, eight conversions at −1/4 FS and then sixteen at +1/4 FS, with the inputs read at each track release in convert.dat. The blocks are simulated at the run's corner with the trim code that the deck loads through the bypass (the last trim_word of run.sp), and the model runs without its noise sources, because the transient is noiseless. A deck bench's post sees SIGNOFF_HEADER, but sign-off writes that file only for command benches, so the post takes the header from the top of run.sp and the cells from the run's cells.spice, loop_core's extraction included. The post prints the model's codes and model_delta_lsb, the difference of the mean codes at +1/4 FS, and any failure of the model stops it.

The post was run outside the sign-off command with this revision's model on copies of the three convert runs of a sign-off run of an earlier revision (convert.dat, run.sp and cells.spice, trim code 12 at every corner). Its convert deck, cells, sequencer and extracted loop_core are the same as this revision's. The convert bench itself was not run again.

| Model against transistors, +1/4 FS | tt | slow_cold | fast_hot |
|---|---|---|---|
| mean code, transistors | 64.0 | 63.875 | 64.0 |
| mean code, model | 64.0 | 64.0 | 64.0625 |
| model_delta_lsb (limit 1 LSB) | 0 | 0.125 | 0.0625 |
| model codes at +1/4 FS | 63 to 65 | 63 to 65 | 63 to 65 |
| CPU seconds of the model's block runs | 46 | 65 | 54 |

The noiseless model dithers between 63 and 65 at a code centre, while the transistors hold 64 at tt and fast_hot, so single codes differ by one and the means agree within 0.125 LSB.

### DAC-weight fault

tests/faults/dac_weight.patch deletes the last unit capacitor of bit 4 on the P side of cells/sar_dac.sp, a slip that a hand edit of the generated lines could make. The weight run then gives bit 4 −0.48 LSB and the MSB +0.22 to +0.24 LSB, and `signoff sim signoff/bowsar.toml sndr --corner tt --samples 2` on a patched copy gives 67.8 and 68.8 dB, so the sndr row fails. A deleted unit is the smallest slip of the array, since it moves one bit by half a unit across the two sides. With the other parameters of tt draw 1, the model gives 55.6 to 68.3 dB for a unit deleted from bit 1, 4, 5, 6 or 7 and 52.6 to 66.1 dB for a unit of bit 3 to 8 moved to the next bit down, but 69.9 dB for a unit deleted from bit 2, too close to the limit to fail every draw. The fault reruns the row's 60 runs, about an hour of CPU time, so it is planted only with `signoff run --release`, which has not been run.

## Layout of loop_core

loop_core is drawn by layout/loop_core.py, a gdstk script that places the kit's own device cells and wires them on a fixed pattern of rows and track channels. A short KLayout step (layout/pcells.py) runs the SG13_dev PCells (pmos, nmos, rppd, cmim) for every size the floorplan needs and writes them to build/layout/pcells.gds. `make layout` builds both, and `make layout-picture` redraws the figure below. The device table and the floorplan are in layout/plan.py. The table repeats the sizes, values and nets of cells/loop_core.sp, and tests/test_layout_plan.py fails when the two differ, so a schematic change is carried over by editing the table, running `make layout` and checking the match with `signoff extract signoff/loop_core.toml loop_core`, which takes seconds.

![loop_core layout](loop_core_layout.png)

The figure is the GDS of the run in the table below (`make layout` at this revision), 170.5 µm × 148.8 µm, 25,368 µm².

### Floorplan

The block is mirror-symmetric about a vertical centre line wherever a P and an N net meet. From the bottom:

| Level | Contents | Channel |
|---|---|---|
| Trim mirror, row A | 1 µm × 2 µm units on one gate bar | channel 0, above |
| Trim mirror, row B (flipped) | the mirror image of row A | channel 0, below |
| NMOS row | inverter and buffer NMOS, load switches, output clamps, power gate, trim switches, reference and output cascodes | channel 1, above |
| PMOS row (flipped) | inverter and buffer PMOS, power gate, tail steering, tail mirror, replica in its own well | channel 1, below |
| Pair row | both input pairs and the loads, with the calibration caps at either side | channel 2, above |
| Caps | two shelves above channel 2, P caps left of the centre line and N caps mirrored right | channel 2, below |

Each pin of an upright row rises on metal2 to its net's metal3 track in the channel above. A flipped row and the caps come down on metal4, the rows through a stack of vias at the pin. A net that appears in more than one channel gets a metal4 trunk beside the block, and the two halves of a differential net have their trunks on opposite sides at mirrored positions. The virtual grounds of the first integrator, the outputs and the hold nets take the lowest tracks of a channel with an empty track beside each, and the second integrator's virtual grounds take the highest. A p+ ring ties the substrate around the block, every group of devices has its own tie strip, and every port is labelled on its metal3 track in the top cell.

### Matching

| Devices | Arrangement |
|---|---|
| Input pairs | Each pair is split into two half wells, mirrored on either side of the loads, so the two halves of each device sit at mirror positions. The first pair is inside, the second outside, with a dummy finger at both ends of each half well. |
| Loads | Each load is four straight rppd segments in series, interleaved as rp rn rn rp rp rn rn rp between two shorted dummy segments. |
| Trim mirror | The reference sits in the middle of both rows with the outputs outwards in both directions. Row B is the mirror image of row A, so every group's centroid lies on the centre line. The sinks of OUTP and OUTN take opposite ends and change places between the rows, and the bit 0 and bit 1 units sit on the centre line. |
| Caps | Each P cap has its N partner at the mirror position. The integrating caps are nearest the centre line, with the target and hold caps beside them in the lower shelf, and both halves of Cs2a stand side by side. |

The loads are straight segments because the kit's bent rppd cannot be interleaved. A segment of 21.89 µm keeps the resistance of one leg of the schematic's 21.55 µm resistor with three bends, ends included (45.0 kΩ at tt in ngspice), and LVS accepts the series length within its tolerance for the bends.

### Extracted results

The checks and the settle row come from one `signoff run -j 2 signoff/loop_core.toml` of this revision, which ended in SIGNOFF PASS. Every figure is on the extracted layout (capacitance only), with loop_switches as schematic.

| Check or row | Result |
|---|---|
| DRC, kit deck with the extra rules | no marker |
| LVS | match |
| pex | 1,112 fF of wiring capacitance |
| settle at tt, integrator 1 and 2 | 87.3 ns, 58.8 ns |
| settle at slow_cold | 77.4 ns, 117.2 ns |
| settle at fast_hot | 86.1 ns, 51.0 ns |
| planted fault (load segments joined at the wrong ends) | caught by LVS, OUTP and OUTN shorted |

The converter configuration now simulates the extracted core. `make extracted` writes Magic's netlist with its parallel fingers joined (layout/merge_fingers.py), so that the 191 transistors of the extraction are simulated as the schematic's 63 devices with m fingers each and every extracted capacitor stays. That cut a converter run's CPU time by about a quarter with the same codes (doc/design_notes.md). `signoff sim signoff/bowsar.toml settle --corner tt` gives 87.3 ns and 58.8 ns, and `signoff sim signoff/bowsar.toml stability --corner tt` a worst phase margin of 104.2°, on the joined netlist as on Magic's.

The wire loads that the schematic estimated are replaced by the extraction. The totals below count every extracted capacitor on the net, to ground and to other nets.

| Net | Extracted, P and N (fF) | Former estimate (fF) |
|---|---|---|
| X1P, X1N | 16.5, 17.1 | 4 |
| X2P, X2N | 23.3, 22.6 | 4 |
| OUTP, OUTN | 59.7, 64.3 | 8 |
| O1P, O1N | 10.2, 10.5 | 8 |
| O2P, O2N | 15.2, 15.4 | 11 |
| HP, HN | 17.8, 18.0 | 5 |
| HQP, HQN | 4.6, 4.8 | 5 |
| FP, FN | 8.6, 8.1 | 15 |

The virtual grounds carry four to six times the estimated load. On the extracted core the loop_filter bench gives p1 = 0.907, b1 = 0.830, b2a = 0.457, b2b = 0.358, p2 = 0.889 and α = 0.891 at tt, and the shaping bench's fit agrees within 2%. The routes of FP, FN and IBIAS to the comparator and to the macro pin lie outside loop_core, so their estimates (15, 15 and 20 fF) moved to the top subcircuit.
