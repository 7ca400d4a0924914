# Bowsar datasheet

Bowsar is a differential noise-shaping SAR ADC macro for IHP SG13G2, built on sg13_lv devices at 1.2 V for the electrode channels of a biopotential SoC. It converts at 100 kS/s from a 1.3 MHz clock and is designed for 70 dB SNDR in a 2 kHz band. A 9-bit SAR quantizer sits in a second-order error-feedback loop that shapes its noise out of the band. The SoC must therefore low-pass filter and decimate the codes (oversampling ratio 25). The loop amplifier is powered only while it integrates, and its gain is trimmed after every reset by a 5-bit search that needs no external part. The macro contains the capacitor DAC, the comparator, the loop filter with its amplifier and trim mirror, and the sequencer (bowsar_ctrl, on sg13g2_stdcell).

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| VDDA, VSSA | supply | 1.2 V (1.08 to 1.32 V) | DAC, comparator, loop filter and switch drivers |
| VDDD, VSSD | supply | 1.2 V, equal to VDDA in every run | sequencer |
| VREFP, VREFN | reference | 1.0 V, 0 V | DAC levels. Full scale is ±1.0 V differential, 1 LSB is 3.906 mV. |
| VCM | reference | 0.5 V | input common mode and the reset level of the top plates and virtual grounds |
| IBIAS | current in | 1 µA | reference current of the trim mirror |
| INP, INN | analog in | 0.5 V ± 0.5 V | differential input, sampled on the bottom plates of the DAC (about 20 pF a side) |
| CLK | in, VDDA level | 1.3 MHz, 50% duty | conversion clock, into the comparator's own buffer. Both edges are used. |
| RST_N | in, VDDD level | low active | asynchronous reset with synchronised release. Calibration starts at the release. |
| TRIM_BYPASS | in, VDDD level | | high loads TRIM_IN instead of searching |
| TRIM_IN[4:0] | in, VDDD level | | external trim word |
| DOUT[8:0] | out | | code in two's complement (D − 256), +1/4 FS reads +64 |
| DOUT_VALID | out | | high for one clock cycle when DOUT changes |
| CAL_DONE | out | | high from the end of calibration until the next reset |
| TRIM_OUT[4:0] | out | | trim code in use, the trial code while the search runs |

The figures below were simulated with CLK through 50 Ω with 1 ns edges, INP and INN through 1 kΩ, VREFP and VCM through 50 Ω with 1 nF at the pin, and IBIAS from a source of 10 MΩ and 1 pF.

## Timing

A conversion takes 13 clock cycles. Cycle 0 starts on a rising edge of CLK, and the input is sampled on its falling edge. Cycles 1 to 9 make the nine decisions, and cycles 10 and 11 run the loop filter with the amplifier on. DOUT and DOUT_VALID change on the rising edge that starts cycle 12.

| Event | Clock cycles |
|---|---|
| RST_N release to the edge that loads TRIM_BYPASS and TRIM_IN | 3rd rising edge |
| RST_N release to CAL_DONE, with the search | 96 (73.8 µs) |
| RST_N release to CAL_DONE, with TRIM_BYPASS high | 6 |
| CAL_DONE to the first DOUT_VALID | 12 |
| input sampling instant to DOUT_VALID | 11.5 (8.85 µs) |
| DOUT_VALID to the next DOUT_VALID | 13 (10 µs) |

CAL_DONE rises on the rising edge that starts the first conversion. DOUT holds its value between updates, and the routed sequencer drives every data output within half a clock period of its edge at the slow and fast corners. DOUT can be taken on the rising edge that ends the DOUT_VALID pulse. Before CAL_DONE, DOUT_VALID stays low. TRIM_BYPASS and TRIM_IN are read once after each reset, and later changes take effect at the next reset.

## Operating conditions

Sign-off runs every transistor bench at three corners. The sequencer's supply follows VDDA at each of them.

| Corner | Devices | Passives | VDDA, VDDD | Temperature |
|---|---|---|---|---|
| tt | tt | typical | 1.2 V | 27 °C |
| slow_cold | ss | wcs | 1.08 V | 0 °C |
| fast_hot | ff | bcs | 1.32 V | 85 °C |

The cal bench's mismatch draws are taken at tt, and the SNDR rows draw at every corner. The crossings of the ranges (slow devices at 1.08 V and 85 °C, fast devices at 1.08 V and 0 °C) were run only on the block benches, and every block works there (doc/design.md, Crossings of the ranges).

## Results

The level "extracted loop_core" means transistors with loop_core as its extracted layout (capacitance only) and the other blocks as schematics, with junction areas and wire loads and with the sequencer in the loop through d_cosim. At "extracted loop_core, block bench" the bench holds loop_core with some of the other blocks and drives the control lines from sources. The model figures come from the behavioural model, whose parameters are block runs at the same corner and draw with loop_core extracted. The README gives the CPU time of each run and the details of sign-off.

| Run | What was run |
|---|---|
| A | a whole `bash .ci/run` on a fresh clone of the revision that brought the three-cycle clear phase, whose cells, logic, benches and posts are those of this one |
| B | `signoff sim signoff/bowsar.toml sndr`, all 20 draws at every corner |
| G | `signoff sim signoff/bowsar.toml overrange sine --corner tt -j 2`, the decks of `make overrange` and `make sine` |
| I | `signoff sim signoff/bowsar.toml startup --corner tt --samples 6 -j 6`, the startup bench at tt without mismatch and in six mismatch draws |

| Figure | Limit | tt | slow_cold | fast_hot | Run | Level |
|---|---|---|---|---|---|---|
| SNDR, −3 dBFS sine at 299 Hz in 2 kHz, worst of 20 draws a corner | ≥ 70 dB | 75.95 dB | 76.26 dB | 75.63 dB | B | model |
| SNDR, the same sine, best of 20 draws | | 81.29 dB | 81.28 dB | 79.89 dB | B | model |
| SNDR, stretch goal on the 20 draws | ≥ 78 dB | missed by 6 draws | missed by 4 draws | missed by 7 draws | B | model |
| worst code error at ±1/4 FS, offset removed, trim word 12 loaded through TRIM_BYPASS | ≤ 4 LSB | 1 LSB | 1.04 LSB | 1 LSB | A | extracted loop_core |
| worst code error at +1/4 FS, offset removed, six codes from the first after the start-up search | ≤ 4 LSB (own) | 0 LSB | 1.17 LSB | 0 LSB | A | extracted loop_core |
| model against transistors, mean code at +1/4 FS | ≤ 1 LSB | 0 LSB | 0.125 LSB | 0.0625 LSB | A | model and extracted loop_core |
| in-band NTF of the loop fitted to its states | ≤ −29 dB (own) | −32.6 dB | | | A | extracted loop_core |
| worst residual of that fit | ≤ 5% (own) | 0.19% | | | A | extracted loop_core |
| gain error after the search (found code) | ≤ 5% | 0.29% (13) | 0.79% (6) | 0.73% (26) | A | extracted loop_core |
| the same, 5 draws at tt | ≤ 5% | 0.06 to 1.89% (11 to 14) | | | A | extracted loop_core |
| clock cycles from reset release to CAL_DONE | ≤ 120 | 96 | 96 | 96 | A | extracted loop_core |
| frozen noise of one search decision, 3σ, estimate from .noise | ≤ 1.5% (own) | 1.41% | 1.36% | 1.58% | A | extracted loop_core, block bench |
| amplifier settled to 1% after enable, worse integrator, settle bench, 20 mV residue at code 12 | ≤ 300 ns | 89.5 ns | 122.9 ns | 85.5 ns | A | extracted loop_core, block bench |
| worst phase margin, codes 0 and 31 | ≥ 60° | 104.2° | 102.4° | 107.1° | A | extracted loop_core, block bench |
| mean-code shift for a 60 mV VDDA step | ≤ 1 LSB | 0.125 LSB | 0.125 LSB | 0.125 LSB | A | extracted loop_core |
| analog supply and reference power while converting | ≤ 60 µW | 14.2 µW | | | A | extracted loop_core |
| logic power, activity 0.1, OpenSTA at typical | printed | 9.78 µW | | | A | routed logic |
| failed checks of the sequencer's self-checking bench (217,856 checks) | 0 | 0 | | | A | RTL |
| sequencer outputs unknown after reset | 0 | 0 | | | A | RTL |
| routed sequencer: DRC violations, worst setup and hold slack with 5% derate, OpenSTA at the flow's slow and fast corners | 0, ≥ 0, ≥ 0 | 0, 8.38 ns, 0.133 ns | | | A | routed logic |

Limits marked (own) belong to the project's own rows, and the others are the specification's.

The codes after the start-up search were also judged in six mismatch draws at tt (run I, extracted loop_core). They gave 3.33, 1, 1.67, 5.17, 2.5 and 2.5 LSB, with codes 12, 14, 12, 12, 11 and 13 found. In the fourth draw the first code after CAL_DONE was 70 for an input at 64, which fails the convert row's 4 LSB.

With mismatch the clear phase leaves f off zero before the first decision, by −6.74 to 8.44 mV in these draws against 0.24 mV without mismatch. We take this to be the amplifier's offset times its gain, which the hold tracks through the clear. After CAL_DONE the first codes therefore swing about the input for a few conversions. In the six draws the first code lay up to 6 LSB from 64, the second up to 3 LSB and the third up to 2 LSB, and the fourth to sixth codes lay within 1 LSB. The bypass path ends with the same clear phase, so its first codes are expected to swing in the same way, but it has not been run with mismatch, and neither have conversions after the sixth. A decimation filter should treat the first few codes after CAL_DONE as settling.

The frozen noise of a search decision is above its share of the calibration's error budget at fast_hot, and that row stands open in sign-off. With the other terms as measured the search still stays inside 5% (doc/design.md, Calibration error budget). Every draw meets 70 dB, and the sixth draw is the lowest at every corner.

## Offset and gain before trim

Bowsar has no offset trim. At zero input the mean code of 8 conversions is +0.125 LSB at tt, slow_cold and fast_hot (supply bench of run A, before its step, trim code 12, no mismatch). Offset from mismatch has not been simulated on the converter. The comparator's part is estimated at 4.2 mV σ at the top plates (1.1 LSB), and the loop holds the mean code within |NTF(DC)|, about 1%, of it. Offsets of the DAC switches and of the sampling enter unshaped and are not estimated.

Without the search, the amplifier at its nominal code 12 is off target by the figures below (cal bench, run A). The search corrects this spread.

| | tt | slow_cold | fast_hot | 5 draws at tt |
|---|---|---|---|---|
| gain error at code 12 | −2.1% | +12.1% | −17.8% | −4.53 to +0.10% |
| gain at codes 0 and 31 | 5.87, 10.08 V/V | 6.77, 11.43 V/V | 4.89, 8.40 V/V | 5.69 to 6.06, 9.91 to 10.27 V/V |

## Power

The split below is at tt while converting at zero input with the trim loaded (power bench of run A). The logic power comes from the routed sequencer at the typical corner with every net toggling once in ten clock periods (flow bench of run A), not from a simulation beside the analog blocks.

| Pin | Power |
|---|---|
| VDDA | 9.02 µW |
| VREFP | 2.77 µW |
| VCM | 1.99 µW |
| IBIAS (the total less the other three) | 0.46 µW |
| analog supply and references | 14.25 µW |
| VDDD, logic | 9.78 µW |

VREFN sits at 0 V and takes no power. While converting, the amplifier is powered in cycles 10 and 11 only, and its trim mirror runs continuously from IBIAS.

## Calibration

The search sets the loop amplifier's gain to 8 V/V, which sets the loop filter's coefficients. It runs after every release of RST_N. For each of the five trim bits, MSB first, the sequencer steps the DAC by 4 LSB in each polarity, and the comparator judges the amplified response against a step on a target capacitor. Comparator and amplifier offsets cancel between the two polarities. A bit takes 18 clock cycles, and a clear phase of three cycles follows the last bit and sets the loop filter's nodes back to VCM. CAL_DONE therefore comes 96 cycles after the release at every corner. During the search TRIM_OUT shows the trial code. DOUT_VALID stays low until CAL_DONE.

With TRIM_BYPASS high at the third rising edge after the release, TRIM_IN is loaded instead and CAL_DONE follows after 6 cycles, with the same clear phase. The sequencer's logic bench checks both counts, bypass loads with the pins moved after loading and resets in mid-run (run A). The trim is held until the next reset, and drift of the trimmed gain with temperature after the search has not been simulated.

![trim search](plots/trim_search.png)

The trim code in each clock cycle of the search, from the cal runs of run A (tt, slow_cold and fast_hot, and the five draws at tt in grey). The dots mark the compares. The search starts at code 16 and ends on codes 13, 6 and 26 at the corners.

## Recovery from an input beyond full scale

The converter has no overload detector, and the loop filter is not reset after an input beyond full scale. In run G (tt, loop_core extracted, trim code 13) the input was held at mid-scale for four conversions, at 1.25 times full scale for five (INP 1.125 V, INN −0.125 V) and then at +1/4 FS for eleven.

| Conversion after the return | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| code | 255 | 255 | 216 | −256 | 94 | 67 | 71 | 62 | 65 | 64 | 64 |

Beyond full scale every code is 255 and the loop filter's output f runs to about 670 mV, against about 2 mV in normal operation. After the return the codes need 8 conversions (80 µs) before every later code lies within 1 LSB of the in-range answer, and on the way they swing once to the bottom of the range. The decimation filter downstream should treat the codes that follow a run of full-scale codes as invalid for about ten conversions. Other corners and other overload levels have not been run.

The same run set includes a short −3 dBFS sine of 26 conversions at 7.69 kHz on transistors, whose codes lie within 2 LSB of the model's for the same sampled inputs (0.83 LSB rms, equal means). The README gives both records.

In the model the loop stays within its swing for a sine up to 0 dBFS (plot below).

## Model plots

The three plots below come from draw 1 at tt of run B, drawn by tools/plots.py (`make plots`) from the run's parameters.json. That draw found trim code 13 and the bench gave 79.85 dB. The plots run the same converter with a noise seed of their own, and the spectrum's SNDR differs from the bench's by a few tenths of a dB.

![output spectrum](plots/spectrum.png)

The output spectrum at −3 dBFS over 16,384 conversions, without a window. The dashed line marks the 2 kHz band.

![SNDR against input level](plots/sndr_level.png)

The SNDR rises by 1 dB per dB of input up to about −14 dBFS and stays near 68 to 69.5 dB from −14 to −9 dBFS. At −11 dBFS a third harmonic at −80 dBFS, from the simulated DAC bit weights of this draw, limits it to about 67.6 dB, and the same model with binary weights gives 72.5 dB there. The SNDR peaks near 80 dB from −3 to −1 dBFS and falls to 74.4 dB at 0 dBFS.

![NTF](plots/ntf.png)

The noise transfer function from the loop coefficients of the same draw and its g·α of 2.53.

## Layout

![loop_core layout](plots/loop_core.png)

loop_core (amplifier, trim mirror, filter, hold and target capacitors) is drawn and extracted, 170.5 µm × 148.8 µm (`make layout`, rendered by `make plots`). The routed sequencer is 167 µm square. The DAC, the comparator and loop_switches have no layout yet, and the macro has no outline or pin placement.

## Not covered

- The DAC, the comparator, loop_switches and the macro have no layout and no extraction. Their wire loads are estimates.
- The noise figures of the comparator, the amplifier and the search decisions are estimates from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient runs.
- The SNDR is a model figure. The model has no noise at the second integrator's output, no distortion from the sampling switches, no clock jitter and no noise on the supplies or references. It takes the second pair's weight from the pairs' transconductance ratio (3.0) rather than from the latch firing on the hold network (2.91 to 3.21 on the schematic).
- Linearity over the full code range, recovery from overload at other corners and levels, settling of the input source and the supply and reference impedances that the macro needs have not been characterised. The converter benches check codes at ±1/4 FS only.
- The decimation filter is not part of the macro.
