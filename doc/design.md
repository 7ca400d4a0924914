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
| dac_trk | sar_dac | bottom plates on INP and INN. The bottom switches open only after the top switch has opened, whichever line falls first. |
| dac_rst | sar_dac | top plates on VCM |
| dac_bit[8:0] | sar_dac | 1 puts the bit's P units on VREFP and its N units on VREFN |
| cmp_en | comparator | the comparator fires on the next rising clock edge |
| amp_en | loop_core | amplifier tail on |
| sel1 | loop_switches | tail on the X1 pair. Cs2a tracks the amplifier outputs. |
| sel2 | loop_switches | tail on the X2 pair |
| dump1 | loop_switches | Cs1 off the top plates and on X1. Otherwise Cs1 hangs on the top plates with its far plate on VCM. |
| dump2 | loop_switches | Cs2a and Cs2b dumped into X2. Otherwise Cs2b hangs on the top plates. |
| cal_tie | loop_switches | both Cs1 switches closed, which joins X1 to the top plates |
| cal_open | loop_switches | Ci1 and Ci2 off the amplifier outputs, which they otherwise never leave. Ccal joins X1. |
| vg_rst | loop_switches | X1 and X2 on VCM |
| hold_con | loop_switches | hold caps' free plates on the amplifier outputs |
| hold_trk | loop_switches | FP and FN on VCM |
| tgt_step | loop_switches | target caps stepped: TP from VCM to VREFN and TN from VCM to VREFP, 1 V differential |
| tgt_neg | loop_switches | reverses the target step (TP to VREFP, TN to VREFN) |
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

The amplifier goes off on the rising edge of cycle 12, half a cycle after the release, so the held value never depends on how fast the tail collapses. While it is off, its loads are opened and both outputs are clamped to VCM, so the open hold switches see almost no voltage across them while the flip holds f.

## Calibration

The search measures the open-loop gain A of the amplifier against a target set by a capacitor ratio and VREF. Each measurement takes four set-up cycles and then its decisions.

| Step | Lines |
|---|---|
| C1 | amp_en, sel1, cal_open, vg_rst, cal_tie, hold_con, hold_trk. dac_rst with dac_bit at the rest code (260 for −Δ, 256 for +Δ). |
| C2 | vg_rst, dac_rst and hold_trk fall on the rising edge, so the hold takes the amplifier's output at zero input as its reference. dac_bit moves to the step code (256 for −Δ, 260 for +Δ) on the falling edge. |
| C3 | cal_tie falls and dump1 rises on the rising edge, so X1 keeps Cs1 and leaves the top plates. tgt_step (tgt_neg high for −Δ). dac_rst with dac_bit = 256 from the falling edge. |
| C4 | dac_rst falls and cmp_en rises on the falling edge. |
| C5 on | For −Δ, a 9-decision conversion from 256 gives D−. For +Δ, one decision with dac_bit = D−. amp_en, sel1, cal_open, dump1 and hold_con stay high until the measurement's last decision, and tgt_step until the next C1. |

In C1 and C2 X1 is joined to the top plates through both Cs1 switches, so the DAC step Δ = 4 LSB reaches the amplifier input as a voltage, k·β·Δ. A calibration cap Ccal of 2 pF a side (cap_cmim, far plate on VCM) sits on X1 whenever cal_open is high, so

    k = C_top/(C_top + Ccal + C_X1) ≈ 20.7 pF/(20.7 + 2.0 + 0.28) pF ≈ 0.90,

a ratio of MIM capacitors that the target absorbs. The amplifier's input capacitance C_X1 (gate, overlap and Miller) moves k by under 0.1% over the corners and the trim codes. In the first cut the step reached X1 as charge from Cs1, so k = Cs1/(Cs1 + C_X1) ≈ 0.59 and moved about ±6% between slow_cold and fast_hot.

During the decisions the amplifier stays on with its input held by Cs1, Ccal and X1's own capacitance (about 2.7 pF), so HP is driven by the amplifier and FP is never left floating. The kT/C frozen on X1 when Cs1 leaves the top plates is then about 40 µV a side at 85 °C, against about 80 µV on Cs1 and the gate alone. The flipped caps stay on OUTN and take no part. FP moves by Cha·A·k·β·Δ/C_FP and the target step by Ctgt·1 V/C_FP, so C_FP drops out and the search nulls

    A·k·β·Δ·Cha = Ctgt·(VREFP − VREFN),

a ratio of MIM capacitors and of VREF. The target gain is set half a trim step above 8 V/V, plus the pair's compression at Δ (about 1.5% at tt), so that the search rounds to the nearest code. For each trim bit, MSB first, the logic converts the −Δ response to D−, then compares the +Δ response with the DAC preset to D−, and keeps the bit where the decision says that the gain is low. Comparator and amplifier offsets cancel between the two halves, and the second pair's weight g drops out.

A bit takes 18 cycles (4 + 9 and 4 + 1), so CAL_DONE comes about 94 cycles after reset release. One clear cycle follows the search (amp_en, sel1, sel2, vg_rst, hold_con, hold_trk), and the bypass path gets the same cycle before CAL_DONE.

## Trim

The NMOS mirror gives a tail of IBIAS·(24 + code)/M, with A = 8 V/V designed near code 12 at tt. A follows the tail as about I^0.6 to I^0.75 (moderate inversion, and the output common mode rises with the current), so codes 0 and 31 give about 0.76 and 1.35 times the gain at code 12 and no step exceeds 3% of gain. slow_cold needs about 0.86 times and fast_hot about 1.25 times, so the search lands near codes 5 and 25. M is chosen so that both land about equally far from the ends of the range. The first cut's K = 35 spanned only 0.84 to 1.23 times, and fast_hot ended on code 31.

The pair's tail has little headroom at slow_cold. The input pair's sources sit at VCM + VSG, about 0.95 V, so the tail keeps only about 0.1 V of VSD at 1.08 V and is close to triode. A plain mirror would then lose or gain tens of percent of its current with a 60 mV supply step. The PMOS diode of the tail mirror is therefore replica-biased: its drain is held at VCM plus the VSG of a replica input device at the pair's current density, so the diode and the tail see the same VSD at every supply, in or out of saturation, and the ratio holds. The NMOS mirror outputs are cascoded so that their drain voltage no longer follows VDDA. A 60 mV supply step must move the gain by under 1% at every corner. The power gate switches the PMOS mirror's gates.

## Calibration error budget

| Term | Bound |
|---|---|
| rounding to the nearest code, half the largest step near the found code | ±1.25% |
| truncation of D−, one LSB against the +Δ/−Δ difference of about 140 LSB at the comparator | ±0.4% |
| drift of k·β and of the pair's compression at Δ (about 1.8% at 0 °C and 1.1% at 85 °C) over the corners | ±0.7% |
| gain read at the pair's offset point instead of at balance | 0.2% |
| frozen noise of one search decision, 3σ (kT/C on X1 and on the hold, amplifier noise at the reference and at each decision, comparator noise) | ±1.5% |
| Total | ±4.1%, against 5% |

The frozen noise is an estimate from .noise and kT/C, since devices are silent in transient runs.

## Noise shaping on transistors

The convert bench adds conversions at an input a fraction of an LSB off a code centre. Its post-processing reads u1, u2, f and r of every conversion, fits the loop's coefficients to them, and prints the in-band NTF that those coefficients give with the second pair's measured weight. A converter whose filter is missing or at half weight fails that row.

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

The converter configuration now simulates the extracted core. `signoff sim signoff/bowsar.toml settle --corner tt` gives the same 87.3 ns, and `signoff sim signoff/bowsar.toml stability --corner tt` gives a worst phase margin of 104.2°, both on the extracted core.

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

The virtual grounds carry four to six times the estimated load, so the loop coefficients (p and b) must be fitted again on the extracted core. Note that the former FP, FN and IBIAS estimates also covered the routes to the comparator and to the macro pin, which lie outside loop_core and are not in any netlist until the macro is drawn.
