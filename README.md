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

All figures below are schematic simulations: transistors with junction areas and estimated wire loads, with the sequencer in the loop through d_cosim. They come from one `make signoff` run of this revision (244 CPU minutes, 42 minutes on 8 cores). No figure comes from an extracted layout yet, and the behavioural model does not exist yet.

| Row | Limit | tt | slow_cold | fast_hot | State |
|---|---|---|---|---|---|
| convert_tt, convert: worst code error at ±1/4 FS, offset removed | ≤ 4 LSB | run stopped at 78.9 µs | 4.84 LSB | 0 LSB | pending |
| cal_cycles: clock cycles from reset release to CAL_DONE | ≤ 120 | 84 | 84 | 83 | met |
| cal_gain: gain error after the search | ≤ 5% | 8.7% (code 19) | 4.5% (code 8) | 1.9% (code 31) | pending |
| cal_gain_mismatch: the same over 5 draws at tt | ≤ 5% | 3.7 to 9.3% (codes 14 to 19) | | | pending |
| cal_untrimmed: gain error at the nominal code 12 | printed | −0.02% | +1.0% | −10.4% | printed |
| settle: amplifier settled to 1% after enable | ≤ 300 ns | 94 ns | 65 ns | 127 ns | met |
| stability: phase margin in each integrator, codes 0 and 31 | ≥ 60° | 104° | 103° | 108° | met |
| supply_step: mean-code shift for a 60 mV VDDA step | ≤ 1 LSB | 0 LSB | 0.125 LSB | 0 LSB | met |
| power: analog supply and reference power | ≤ 60 µW | 8.0 µW | | | met |

The power at tt splits into 5.1 µW from VDDA, 2.7 µW from VREFP and 0.2 µW of bias current. The sequencer's power is not reported yet.

The convert bench at tt stops with "timestep too small" at the start of a falling clock edge in a decision cycle. An earlier run of the same bench at reltol 1e-3 converted all 24 codes within 1.01 LSB (codes −63 to −65 and 63 to 65), but at that tolerance the comparator can decide wrongly at a few millivolts, so the sign-off benches run at 1e-4. At slow_cold the first code after the input steps from −1/4 to +1/4 FS is 59 instead of 64. doc/design_notes.md keeps both, with the other failures met on the way.

The cal, settle, stability and supply figures in this table come from that run, before the trim mirror, the calibration tie and the flipped hold were built, when the cal bench read the gain from a second loop_core instance with its own mismatch. It now reads the converter's own amplifier in later analyses of the same run. doc/design.md gives the present figures of the loop filter and its calibration.

## CPU time

| Run | CPU time |
|---|---|
| one conversion of the whole converter at tt, first measurement (reltol 1e-4, trtol 1, before the DAC and switch drivers were thinned) | 165 s |
| one conversion at tt, reltol 1e-3, as the convert bench's own figure (`cpu_seconds_per_conversion`) | 49 s |
| one conversion at slow_cold and fast_hot in the sign-off run, reltol 1e-4, eight runs sharing the machine | 70 s |
| the longest single run (convert, 24 conversions) | about 28 minutes |
| the whole `signoff run` | 244 CPU minutes, 42 minutes on 8 cores |

The plan allowed 20 to 30 CPU seconds a conversion, 12 minutes for the longest run and 150 CPU minutes for the whole run, and all three are exceeded. Transistor evaluation takes about 85% of the time.

## Getting started

The project needs ngspice 45, Verilator with ngspice's vlnggen, Icarus Verilog, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 and `signoff`, the sign-off command installed on the design machines. Only the last line of a `signoff run`, SIGNOFF PASS, is signed off. Every other verdict, and every figure printed on the way, is for information.

One command sets up a fresh machine and runs the main job, a whole-converter conversion bench at the typical corner:

```
bash .ci/setup && make convert
```

One command sets up a fresh machine and runs the tests:

```
bash .ci/setup && make test
```

`bash .ci/run` is what CI runs. It sets up the machine, builds the sequencer's library from source, runs the tests and then `signoff run` on each configuration in `signoff/`.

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
| benches/ | sign-off decks and block benches |
| char/ | the gm/ID, delay and switch tables the blocks were sized from |
| bowsar/ | Python that reads figures out of the benches' runs |
| signoff/ | the sign-off configuration, its locked limits and the pending list |
| doc/ | design notes, the review table and the record of design failures |
| tests/ | project tests, their cases and planted faults |

## Benches

`make BENCH CORNER=tt` runs one sign-off bench at one corner (`signoff sim`), `make hand-NAME CORNER=tt` runs a block bench at tt, slow_cold or fast_hot. `make convert-skew` runs the convert bench at tt with three of the sequencer's lines 3 ns late. `make signoff` runs the whole sign-off.

