# Bowsar

Bowsar is a differential noise-shaping SAR ADC macro for IHP SG13G2, made for the electrode channels of a wearable biopotential SoC. It converts at 100 kS/s from a 1.3 MHz clock, 13 cycles a conversion, and aims at 70 dB SNDR in a 2 kHz band (oversampling ratio 25). A 9-bit binary SAR quantizer sits in a second-order error-feedback loop. The residue left on the DAC after each conversion is integrated by a switched-capacitor filter, whose output is added at the comparator through a second input pair during the next conversion. The filter's amplifier is a resistively loaded differential pair with no common-mode feedback, powered only in the two cycles in which it integrates. Its gain is trimmed after every reset by a binary search on a 5-bit bias code, in which the SAR's own comparator judges the amplified response to a known DAC step in both polarities.

Every analog block is a hand-written SPICE subcircuit on sg13_lv devices at 1.2 V. The sequencer and calibration search are one SystemVerilog module, which runs inside ngspice through d_cosim with Verilator.

```
 INP, INN ──► sar_dac ──top plates──► comparator: main pair        CLK, RST_N, TRIM_BYPASS, TRIM_IN
 VREFP, VREFN, VCM ┘      │ residue       ▲ second pair ◄── f                     │
                          ▼               │                                       ▼
                   loop_switches ◄──► loop_core: amplifier, trim      bowsar_ctrl (SystemVerilog):
 IBIAS ──────────────────────────────► mirror, filter, hold and       sequencer, SAR register,
                                        target caps                    calibration search
           decisions ──► bowsar_ctrl ──► switch lines, trim[4:0], DOUT, DOUT_VALID, CAL_DONE
```

## Results

Every transistor figure below simulates the blocks with junction areas and wire loads. loop_core is its extracted layout (capacitance only, parallel fingers joined), and the other blocks are schematic. At the level "extracted loop_core" the whole converter runs with the sequencer in the loop through d_cosim. At "extracted loop_core, block bench" the bench holds loop_core with some of the other blocks and drives the control lines from sources. The model figures come from the behavioural model, whose parameters are block simulations at the same corner and mismatch draw. `signoff run signoff/bowsar.toml`, which CI runs on every commit, prints every row again for the commit it runs on.

| Row | Limit | tt | slow_cold | fast_hot | Run | Level |
|---|---|---|---|---|---|---|
| sndr: −3 dBFS, 300 Hz sine, SNDR in 2 kHz, worst of 20 draws | ≥ 70 dB | 75.95 dB | 76.26 dB | 75.63 dB | B | model |
| sndr_stretch: the same runs | ≥ 78 dB (stretch) | 75.95 dB | 76.26 dB | 75.63 dB | B | model |
| convert_tt, convert: worst code error at ±1/4 FS, every valid code, trim word 12 loaded through TRIM_BYPASS | ≤ 4 LSB | 1 LSB | 1.04 LSB | 1 LSB | A | extracted loop_core |
| model_agree: mean code of the 16 conversions at +1/4 FS, model against transistors | ≤ 1 LSB | 0 LSB | 0.125 LSB | 0.0625 LSB | A | model and extracted loop_core |
| cal_cycles | ≤ 120 | 96 | 96 | 96 | A | extracted loop_core |
| cal_gain: gain error after the search | ≤ 5% | 0.29% (code 13) | 0.79% (code 6) | 0.73% (code 26) | A | extracted loop_core |
| cal_gain_mismatch: the same, 5 draws at tt | ≤ 5% | 0.06 to 1.89% (codes 11 to 14) | | | A | extracted loop_core |
| cal_untrimmed: gain error at code 12 | printed | −2.1% | +12.1% | −17.8% | A | extracted loop_core |
| settle: integrators to 1% after enable, settle bench, 20 mV residue at code 12 | ≤ 300 ns | 89.5 ns | 122.9 ns | 85.5 ns | A | extracted loop_core, block bench |
| stability: worst phase margin, codes 0 and 31 | ≥ 60° | 104.2° | 102.4° | 107.1° | A | extracted loop_core, block bench |
| supply_step: mean-code shift for a 60 mV VDDA step | ≤ 1 LSB | 0.125 LSB | 0.125 LSB | 0.125 LSB | A | extracted loop_core |
| power: analog supply and reference power | ≤ 60 µW | 14.2 µW | | | A | extracted loop_core |
| logic_power: routed sequencer, activity 0.1 | printed | 9.78 µW | | | A | routed logic |
| logic_bench: failed checks of the self-checking bench | 0 | 0 | | | A | RTL |
| logic_checks: checks made by that bench | ≥ 100 | 217,856 | | | A | RTL |
| reset_unknown: output bits unknown after reset | 0 | 0 | | | A | RTL |
| route_violations: DRC violations after detailed routing | 0 | 0 | | | A | routed logic |
| setup_slack: worst of slow and fast, 5% derate | ≥ 0 ns | 8.38 ns | | | A | routed logic |
| hold_slack: worst of slow and fast, 5% derate | ≥ 0 ns | 0.133 ns | | | A | routed logic |
| shaping: in-band NTF from the fitted loop (project row) | ≤ −29 dB | −32.6 dB | | | A | extracted loop_core |
| shaping_fit: worst recursion residual (project row) | ≤ 5% | 0.19% | | | A | extracted loop_core |
| cal_noise: frozen noise of one decision, 3σ, estimate from .noise (project row) | ≤ 1.5% | 1.41% | 1.36% | 1.58% | A | extracted loop_core, block bench |
| startup: worst code error at +1/4 FS, every valid code from the first after the start-up search, six conversions (project row) | ≤ 4 LSB | 0 LSB (code 13) | 1.17 LSB (code 6) | 0 LSB (code 26) | A | extracted loop_core |

| Run | What was run |
|---|---|
| A | `bash .ci/run` on a fresh clone of the revision that brought the three-cycle clear phase, whose cells, logic, benches and posts are those of this one; it ran in 54 minutes |
| B | `signoff sim signoff/bowsar.toml sndr -j 3`, all 60 draws, with this revision's sndr bench; run A gave the same worst and best figure and the same count below 78 dB at each corner |
| H | `signoff sim signoff/bowsar.toml startup --samples 3 -j 6`, the startup bench at the corners and in three mismatch draws at tt, its post run again on the run folders once the posts read the input on the last table row before each track release |
| I | `signoff sim signoff/bowsar.toml startup --corner tt --samples 6 -j 6`, the startup bench on extracted loop_core at tt without mismatch and in six mismatch draws, with the benches and posts of this revision |

Every row is met except cal_noise, which misses its budget at fast_hot and stands in signoff/pending. It is a project row, the error budget's share for the search's frozen noise, and three attempts to close it are recorded in doc/records/ and doc/design_notes.md (Calibration). With the other budget terms as measured, the search still stays inside the 5% of cal_gain. The stretch goal of 78 dB is missed by 17 of the 60 draws, and the sixth draw is the lowest at every corner. In run H the startup bench gave the same figures as run A at the corners, and 3.33, 1 and 1.67 LSB (codes 12, 14 and 12 found) in the three mismatch draws at tt, where f stood 3.19, 0.46 and 2.59 mV off before the first decision against 0.24 mV without mismatch. Run I repeated tt and those three draws with the same figures and added three more, which gave 5.17, 2.5 and 2.5 LSB (codes 12, 11 and 13 found, f at 8.44, −6.74 and 5.87 mV). The fourth draw's first code was 70 for 64, outside the convert row's 4 LSB. The startup row is judged at the corners without mismatch, so it still holds.

The loop_core configuration (`signoff run signoff/loop_core.toml`) checks the drawn block: DRC, LVS, extraction, settle at every corner on the extracted netlist alone (54.4 to 122.9 ns in run A), and a planted layout fault.

### Planted faults

| Fault | Patch | Must fail | Result |
|---|---|---|---|
| fault_dac_weight | tests/faults/dac_weight.patch deletes one unit cap of bit 4 | sndr | planted only with `signoff run --release`, and not yet run there. `signoff sim` of the sndr bench on a patched copy gave 67.8 and 68.8 dB in the first two draws at tt |
| fault_cal_sign | tests/faults/cal_sign.patch gives the decision on trim bit 0 the wrong sign | logic_bench | caught with 13,301 failed checks (run A) |
| fault_trim_swap | tests/faults/trim_swap.patch swaps two trim-mirror bits | cal_gain | planted only with `signoff run --release`, because its three cal runs cost about 100 CPU minutes, and it has not been run |

The DAC-weight fault reruns the sndr row's 60 draws, about an hour of CPU time. In a CI run of an earlier revision with the fault in it, stopped 20 minutes in, the sndr row's 60 runs took 9 minutes of wall time at about 70 CPU seconds each. With the cal and convert runs of run A behind them and the fault's own 60 runs at the end, the whole run comes to about 124 minutes on 8 cores (an estimate from those run times), past CI's 120, so the fault runs with `--release`, beside the trim-swap fault. Run A took 54 minutes on a machine where a conversion cost 63 to 67 CPU seconds against 160 in that estimate, and the fault's runs were not timed on it.

### Model

The behavioural model (model/, doc/design.md, Behavioural model) follows the converter one conversion at a time, with the DAC's own bit weights, the error-feedback loop, the sampled, amplifier, flicker and comparator noise, and the trim search with the noise of its compares. The sndr bench simulates its blocks at the run's corner and draw: the DAC weights and top-plate capacitance, the amplifier's gain at every trim code, the calibration balance and loop noise, the compare noise, and the loop filter's frames at the code that the model's search finds. Noise of these clocked circuits is an estimate from .noise. One run costs 46 to 76 CPU seconds, and the 60 took 58 CPU minutes in run B. Every run writes its parameters to parameters.json, which `model.converter.load` reads back, and the datasheet's model plots are drawn from draw 1 at tt of run B. The convert bench's post runs the model at the loaded trim code on the bench's own sampled inputs and prints model_delta_lsb.

### Sequencer

The logic bench (benches/logic_tb.cpp, `make logic-tb`) builds bowsar_ctrl with Verilator and runs it in lock step with a reference sequencer written from the timing tables in doc/design.md. Every output is compared on every clock edge. A behavioural model of the DAC, comparator, amplifier, loop filter, hold and target caps answers the comparator, with the plan's nominal values (8 V/V at code 12 on a tail of 35 + code units, Δ = 4 LSB, p = 0.9 and g = 2.53). Ten searches with gain laws from 0.62 to 1.45 times nominal and comparator offsets of both signs end on the code nearest 8 V/V, among them codes 0, 1, 30 and 31. Four bypass loads and three resets in mid-run are checked as well, and each whole run ends with 12 or 52 conversions whose codes must match the model's quantizer. Through the error-feedback loop, the mean code of 50 conversions of a DC input lies 0.03 to 0.05 LSB from it (limit 0.2 LSB). The model settles once a half cycle, so the order of switches within one clock edge is left to loop_switches and the skew benches. The reset test (benches/reset_x.sv, `make reset-x`) runs the RTL in Icarus from an unknown RST_N through the search and then the bypass path, and counts every output bit that is x or z once reset has been applied. It found none, and the RTL needed no change.

doc/design.md gives the loop filter, hold, comparator and calibration figures, and the block benches at the crossings of the supply and temperature ranges. doc/design_notes.md keeps the failures met on the way. doc/datasheet.md describes the macro for integration into an SoC.

### Overrange and sine

Two whole-converter runs at tt are kept for the datasheet, and no row judges them. Both simulate loop_core extracted and the other blocks schematic, with the sequencer through d_cosim and the trim loaded at code 13, where the cal bench's search ends at tt. Both transients come from one run of `signoff sim signoff/bowsar.toml overrange sine --corner tt -j 2` (the decks of `make overrange` and `make sine`) with the decks and posts of this revision. The overrange post ran before the posts read the input on the last table row before each track release, so it was run again on its run folder with this revision's post and printed the same figures.

The overrange bench converts four times at mid-scale, five times at 1.25 times full scale (INP at 1.125 V, INN at −0.125 V) and then eleven times at +1/4 FS, a code centre. The five codes beyond full scale were all 255. The loop filter's amplifier was then at its limit, with f up to 671 mV against about 2 mV at mid-scale (the largest FP − FN in each conversion of the same run), so the code stayed at 255 for two conversions after the return and then swung once to the bottom of the range.

| Conversion after the return | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| code | 255 | 255 | 216 | −256 | 94 | 67 | 71 | 62 | 65 | 64 | 64 |

From the ninth conversion after the return on, every code lies within 1 LSB of 64 with the offset removed as in the convert bench, so recovery_conversions is 8 (80 µs).

The sine bench converts 26 samples of a −3 dBFS sine at 7.69 kHz, 13 conversions a period, and the model converts the same sampled inputs. The model's blocks are simulated inside the post script at code 13, as for the convert bench's model_delta_lsb, and the model runs without noise, since the transient has none. The figures below are the post's own.

| Conversions | Codes |
|---|---|
| transistors, 1 to 13 | 0 82 148 180 169 122 45 −41 −119 −168 −180 −151 −85 |
| model, 1 to 13 | 0 82 148 180 169 122 45 −41 −119 −168 −181 −149 −86 |
| transistors, 14 to 26 | −2 82 149 178 171 121 45 −41 −119 −168 −180 −151 −85 |
| model, 14 to 26 | −2 82 148 180 169 122 45 −41 −119 −169 −179 −151 −85 |

| Figure | tt |
|---|---|
| worst_difference_lsb, transistors against model | 2 LSB (conversions 12, 17 and 18, for example 171 against 169 in 18) |
| rms_difference_lsb | 0.83 LSB |
| mean_difference_lsb | 0 LSB |
| model's loop at code 13 (block runs' logs): p1, b1, p2, b2a, b2b, α, g | 0.899, 0.820, 0.889, 0.454, 0.356, 0.843, 3.0 |

The two records agree in their mean and differ by one code in 6 of the 26 conversions and by two in three, and neighbouring differences have opposite signs. Against the sampled inputs, both records stay within 1.5 LSB (0.65 LSB rms on transistors, 0.60 LSB in the model, worked out from the printed codes and inputs). The differences lie in where the shaped quantization error falls, which a sub-LSB change moves. With the model rebuilt from the run's own block figures, every input moved by −0.05 and +0.05 LSB gives records that differ from the transistor codes by 1.07 and 0.81 LSB rms, while g from 2.9 to 3.0 changes no code (model runs on a copy of the run folder). The fourteenth input is 1.9 LSB below the first, because the sine starts late (doc/design_notes.md, Overrange and sine benches), and every other input repeats from one period to the next.

| Run | CPU time |
|---|---|
| overrange, 20 conversions | 53 s a conversion, 1,067 s for the transient |
| sine, 26 conversions | 53 s a conversion, 1,391 s for the transient |
| the model's block runs in the sine post | 20 s |

The two runs went side by side, one ngspice process each, and six runs of the startup bench shared the machine for their first 16 minutes.

## Logic flow

The sequencer goes through the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform ihp-sg13g2, sg13g2_stdcell) in one run of the `flow` bench or of `make flow`, on two threads. The flow repairs the slow and fast corners together. The figures then come from OpenSTA on the final database with its extracted parasitics, reading the slow and the fast Liberty one at a time with derates of 0.95 early and 1.05 late. The constraints give the comparator's decision 50 ns after the rising edge, require every switch line to settle within 10 ns of the edge that moves it, and give the data outputs half a period. Logic power is taken at the typical corner with every net toggling once in ten clock periods.

| Row | Limit | Figure |
|---|---|---|
| route_violations: DRC violations after detailed routing | 0 | 0 |
| setup_slack: worst of slow and fast, 5% derate | ≥ 0 ns | 8.38 ns (slow, dac_bit[5] against its 10 ns) |
| hold_slack: worst of slow and fast, 5% derate | ≥ 0 ns | 0.133 ns (fast) |
| logic_power: typical corner, activity 0.1 | printed | 9.78 µW |
| output_skew_ns: spread of clock-to-output over the switch lines, slow (no row) | | 0.619 ns |
| output_delay_ns: longest clock-to-output of a switch line, slow (no row) | | 1.47 ns |

Every figure comes from the flow bench of run A. The routed switch lines spread by 0.619 ns at the slow corner. The skew benches move DUMP1, DAC_TRK and HOLD_TRK 3 ns late, nearly five times that spread, and `make shaping-skew` then gives an in-band NTF of −32.8 dB and p1 = 0.897 at tt (schematic loop_core), against −32.6 dB without skew. Every line of loop_switches moved 3 ns either way shifts the loop filter's coefficients by at most 0.4% (doc/design_notes.md, Switch skew). The routed netlist's own skews were not simulated with the analog blocks. The die is 161 µm square. The 407 cells of synthesis grow to 528 with port, hold and clock buffers, which fill 54% of the core.

## CPU time

| Run | CPU time |
|---|---|
| one conversion at tt, two-conversion deck, Magic's extracted loop_core, 4 to 7 runs sharing the machine | 173 s |
| the same deck with loop_core's parallel fingers joined, as the benches now run | 131 s |
| one conversion in run A (`cpu_seconds_per_conversion` of convert and shaping, 8 runs sharing the machine) | 63 to 68 s |
| the longest single run in run A (convert at tt, 24 conversions) | 26.7 minutes, and 26 s of model block runs in its post |
| the whole `signoff run signoff/bowsar.toml` in run A | 349 CPU minutes, 52 minutes on 8 cores |
| the startup bench in run A, at each corner | 880 to 979 s |
| one sndr run, block simulations and model (run B, 3 runs sharing the machine) | 46 to 76 s |
| the sndr row's 60 runs (run B), and again for the DAC-weight fault at a release | 58 CPU minutes each |
| the logic flow in run A (2 threads) | 144 s, in 130 s of wall time |

A conversion cost 63 to 68 CPU seconds in run A against the plan's 20 to 30, and the whole run 52 minutes against 30. Earlier sign-off runs of nearly the same decks gave 130 to 160 s a conversion, so these times depend on the machine. About 1,600 Newton iterations a clock cycle over 395 transistors and 1,024 unit caps account for it, and 82% of the time is spent loading the matrix, mostly in the PSP model. The rules that keep the comparator's decisions exact (reltol 1e-4, Gear, chgtol 1e-15 and a 10 ns maximum step) leave no setting that brings it to the plan. The convert bench therefore runs for about 27 CPU minutes, the longest single run. The sign-off run starts its rows in the order of the limits file, so the sndr row's runs come first, then the eight cal runs, and convert starts once those end. The project rows' benches follow, and in run A the startup bench's three runs started last, 38 minutes in. The convert bench's post adds under half a minute of model block runs.

## Getting started

The project needs ngspice 45, Verilator with ngspice's vlnggen, Icarus Verilog, KLayout, Magic and Netgen, Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 and `signoff`, the sign-off command installed on the design machines, which also extracts loop_core. Only the last line of a `signoff run`, SIGNOFF PASS, is signed off. Every other verdict, and every figure printed on the way, is for information.

One command sets up a fresh machine and runs the main job, a whole-converter conversion bench at the typical corner:

```
bash .ci/setup && make convert
```

One command sets up a fresh machine and runs the tests:

```
bash .ci/setup && make test
```

`bash .ci/run` is what CI runs. It sets up the machine, builds the sequencer's library from source, runs the tests, draws and extracts loop_core, and then runs `signoff run` on each configuration in `signoff/`.

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| VDDA, VSSA | supply | 1.2 V (1.08 to 1.32 V) | analog blocks and switch drivers |
| VDDD, VSSD | supply | 1.2 V | sequencer |
| VREFP, VREFN | reference | 1.0 V, 0 V | DAC levels; full scale is ±1.0 V differential, LSB 3.906 mV |
| VCM | reference | 0.5 V | input common mode, top-plate and virtual-ground reset |
| IBIAS | current in | 1 µA | reference current of the trim mirror |
| INP, INN | analog in | 0.5 V ± 0.5 V | differential input |
| CLK | in | 1.3 MHz | conversion clock |
| RST_N | in | | power-on reset, calibration starts at its release |
| TRIM_BYPASS, TRIM_IN[4:0] | in | | load an external trim word instead of searching |
| DOUT[8:0], DOUT_VALID | out | | two's-complement code (+1/4 FS = +64), one valid pulse a conversion |
| CAL_DONE, TRIM_OUT[4:0] | out | | search finished, trim in use |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | the blocks, one subcircuit a file, and the macro `bowsar` that joins them |
| rtl/ | the sequencer and its d_cosim wrapper |
| benches/ | sign-off decks, block benches and the sequencer's RTL benches |
| char/ | the gm/ID, delay and switch tables the blocks were sized from |
| bowsar/ | Python that reads figures out of the benches' runs |
| signoff/ | the sign-off configuration, its locked limits and the pending list |
| doc/ | design notes, the review table and the record of design failures |
| tests/ | project tests, their cases and planted faults |

## Benches

`make BENCH CORNER=tt` runs one sign-off bench at one corner (`signoff sim`). `make hand-NAME CORNER=tt` runs a block bench at tt, slow_cold, fast_hot or at the crossings slow_hot and fast_cold_low. `make convert-skew` and `make shaping-skew` run those benches at tt with three of the sequencer's lines 3 ns late. `make overrange` and `make sine` run the two datasheet benches at tt, about an hour each, which the sign-off run leaves out. `make logic-tb` and `make reset-x` run the sequencer's two RTL benches. `make layout` draws loop_core, `make extracted` extracts it for the converter benches, and `make signoff` runs the whole sign-off. `make plots` redraws the datasheet's plots in doc/plots from the cal and sndr runs of a sign-off folder (`SIGNOFF_SPEC`, by default build/signoff/bowsar/spec).

