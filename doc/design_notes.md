# Design failures and their fixes

Each entry is a failure met while building the first cut, with its cause and the fix that was made. Figures come from schematic simulations at tt unless an entry says otherwise.

## DAC

- The DAC's operating point failed (NaN, then a four-minute transient start) with RST low. The top plates float, with only capacitors and the kit's 55 mΩ series resistors on them. Block benches now start with RST high, and the AC weight bench adds 1 GΩ from each top plate to VCM, which scales every bit alike.
- A settling test drove code 128 against a +0.99 V input, which pulls a top plate to −0.2 V and turns the reset switch on slightly (2.2 LSB drift). A SAR never tries that code, so the test now uses a −0.99 V input.

## Comparator

- With a weak tail or an extra integrating capacitor, the latch hung at its balance point (both outputs at 0.6 V) when the maximum time step was 2 to 5 ns. Gear integration damps the unstable mode once the step grows. The tail is now strong and the input units are wider for noise instead.
- Near-balanced inputs (about 0.25 mV net) decide wrongly at ff with a 2 ns maximum step and rightly with 50 ps. In the converter such a decision costs less than an LSB and the remaining bits absorb it, so the benches keep a 20 ns maximum step.
- On the real hold network with the latch firing, the second pair of 13 fingers against 4 weighed g = 1.86 instead of 3.25 (second_pair bench, schematic, tt), so g·α was 1.63 where the filter needs 2.59. The latch lifts the common mode of FP and FN by 66 mV while it fires, because the second pair's source jumps by about 0.3 V as the tail turns on and its drains rise under the gate overlap, against about 0.6 pF on FP. With one tail for both pairs the raised gates starve the second pair, and 21 fingers gave only g = 2.40, since the kick grows with the width. Each pair now has its own tail, and the ratio of the tails sets g.
- With separate tails of L 0.52 µm, g was 2.90 at tt but 1.68 at slow_cold. At 1.08 V and 0 °C the tails sit in triode with 30 to 90 mV across them, so the kick on FP still cuts the second tail's current. A longer, weaker tail leaves more voltage across itself: L 1.04 µm gave 2.99 and 2.13, L 2.08 µm gave 3.20 and 2.77 (ratio 3.25), and L 4.16 µm with a ratio of 3.0 gives 2.93 and 3.21. The slower latch decides a 0.5 mV input in 5.6 ns at tt and 9.0 ns at slow_cold, far inside the half cycle before the sequencer samples it, and its noise fell from 1.15 to 0.62 mV at tt with the longer integration.

## Loop filter

- An NMOS input pair has gm/gds near 25, so its gain spanned only 0.88 to 1.08 times over the trim codes. A PMOS pair with its body on its source (gm/gds near 100) gives 0.82 to 1.21 times at tt.
- Switching one input pair between X1 and X2 moved about 120 fF of gate capacitance from one integrator to the other, which gave p = 0.874 and coupled the integrators. Each integrator now has its own pair on the shared loads, and the tail is steered between them.
- With each Ci's output plate floating while its integrator rested, X followed the idle pair's collapsing source below VSSA (p1 = 0.845). Ci now stays on the outputs and leaves them only in calibration.
- With the amplifier off, the outputs fell to VSSA, X fell to about 0.08 V and the off switches leaked at fast_hot (p1 = 0.18). The loads are now opened and the outputs held at VCM while the amplifier is off.
- NMOS switches of 0.3 µm at the virtual grounds have 39 kΩ at 0.5 V at slow_cold, so settling took 439 ns. They are now 2 µm (67 ns).
- A parasitic with no memory at each virtual ground (about 10 fF at X1 and 23 fF at X2) caps b below A(1 − p). Cs2a and Cs2b are set in the ratio 1/b1, so that one second-pair weight meets both NTF conditions. That weight comes out at g·α = 2.60 at the top plates, and with the hold-node attenuation α = 0.80 the comparator's second pair is 3.24 times its main pair rather than the 2.53 of the ideal coefficients.

## Sequencer and co-simulation

- vlnggen names its library after the first source that ends in .v, and with only .sv sources it wrote a hidden file. The build links the wrapper in as a .v file.
- Verilator's options must follow `--` on the vlnggen command line, otherwise ngspice rejects them.
- A 45-bit output port came back wrong above bit 31, because the d_cosim shim tests bits with an int shift. The wrapper now has two output ports of 13 and 32 bits, high part first.
- d_cosim takes each vector MSB first, so the instance lists run from the top bit down.
- If the library does not load, d_cosim prints a message and runs on with every output at 0. The smoke test fails on that message and on CAL_DONE.
- Five lines (dac_trk, dac_rst, hold_trk, hold_con and dac_bit) rise on one clock edge and fall on the other, so each is the XOR of a rising-edge and a falling-edge register that never change in the same half cycle. The output cannot glitch, and synthesis finds no latch.

## Whole converter

- The operating point of the whole converter does not converge, because the top plates, the virtual grounds and the hold nodes float at DC. The converter benches start from `uic` with the reset held, and the sequencer's reset and clear cycle set every floating node before the first judged code.
- The first whole-converter run cost about 165 CPU seconds a conversion with reltol = 1e-4 (9,000 accepted time points and 40,000 iterations for 22 µs), against a plan of 20 to 30. Transistor evaluation took 86% of it. reltol = 1e-3 with Gear integration cut it to about 105 seconds.
- XSPICE A devices make ngspice reduce trtol to 1 for the whole circuit, which more than doubled the time points. The sign-off start-up file sets `xtrtol=7`, the analog default, and a conversion's CPU time fell by a further third with the same codes.
- The second pair's kickback lifts the hold network by about 0.28 V of common mode while the latch regenerates, because in the search's compares both plates of each hold cap float (seen on FP and FN at tt in the cal bench, 50.1 µs). The next clock edge then stopped the cal bench at tt with "timestep too small". 10 TΩ from every node to ground (rshunt) lets the run go on and moves a hold cap by under 10 µV a conversion. The kickback itself is not fixed: FP and FN need a common mode that holds while the comparator fires, in both modes.
- A 250 fF cap from each amplifier-side hold plate to ground, tried against the kickback, made the cal bench stop at 7.4 µs instead, so it was taken out.
- With reltol = 1e-3 the comparator decided wrongly at an effective input of about 5 mV (1.4 LSB), in the first conversion at +1/4 FS of the convert bench at tt, so that code came out 5 LSB low and the row failed. The comparator's internal differences are then below the Newton tolerance of its 1.2 V nodes. Every converter bench now runs at reltol = 1e-4, which costs about 1.7 times the CPU time.
- At reltol = 1e-4 without a shunt, the cal bench stopped with "timestep too small" at tt, and at 1e-3 the convert bench did too, at tt and fast_hot, each at a different instant. 10 TΩ from every node to ground (rshunt, above) removed the failure in every run tried.
- Trapezoidal integration ran the convert bench at tt without a failure and at 26 CPU seconds a conversion, but one code came out 4 LSB off, so Gear integration is kept. maxord = 1 stopped at the first time step.
- The convert bench at tt stops with "timestep too small" (step 6.3e-20 s, no node named) at the start of a falling clock edge in a decision cycle. Every failure seen, in the convert, supply and cal benches, fell exactly on a falling edge of cycles 4 to 8 of a conversion or of the search. Changing reltol, the maximum step, itl4, the shunt, trtol or the sequencer's output delay only moved the failing edge, and trapezoidal integration ran through but decided wrongly. The d_cosim model truncates the analog step with temporary breakpoints when the co-simulated logic answers, which is the first suspect. Not fixed yet. With the flipped hold network and a tail for each comparator pair, the convert bench at tt ran its 32 conversions through at reltol 1e-4 and a 50 ns maximum step. The cause of the earlier stops was not found, so they may come back.
- At slow_cold the first code after the input steps from −1/4 to +1/4 FS came out 59 for 64, while every later code was within 1 LSB. The DAC's input switches settle a 1 V step to 5.4 LSB in the 385 ns of tracking at ss (DAC settling bench), so they need more width at slow_cold. Not fixed yet.
- The calibration search lands on code 19 at tt, where the nominal code 12 is within 0.1% of the target gain. The response that the search measures is smaller than A·k·β·Δ by about 8% at tt and moves by +9% at slow_cold and −11% at fast_hot. Not fixed yet.
- With separate comparator tails, the convert bench at slow_cold stopped with "timestep too small" (6.25e-20 s, no node named) at 37.0 µs, 8 ns after the rising edge of the second decision of the fourth conversion. The stop falls inside the latch's regeneration, which the long tails stretch to about 9 ns at slow_cold, while the first cut's strong tail ran through slow_cold. A copy of the same run with a 10 ns maximum step ran through to 100 µs (nine codes in 1,146 CPU seconds). Its codes at −1/4 FS were −63 to −65, and the first code after the step to +1/4 FS was 58 for 64, the DAC tracking miss seen before at slow_cold. The bench keeps its 50 ns maximum step, so the stop is not fixed.

## Switch skew

- `make convert-skew` runs the convert bench at tt with DAC_TRK, DUMP1 and HOLD_TRK each 3 ns late at the block inputs (a copy of the sequencer's bridges with XSPICE delays, schematic). All 32 codes came out as without skew (0 LSB at the code centres, and the same 64/65 pattern off centre), but the loop no longer followed its recursion: the fit gave p1 = 0.51 instead of 0.90 with a 10.5% residual, and the in-band NTF rose to −24.8 dB. The cause is DUMP1 against SEL1 and SEL2, which swap on the same edge at the start of cycle 11 with no order built in between them. With DUMP1 late, Cs1 still hangs on X1 while the tail leaves the X1 pair and the outputs start to follow the second integrator, so X1 moves through Ci1 and Cs1 carries part of u1's charge away when it returns to the top plates. The loop_filter bench with DUMP1 alone 3 ns late (a copy of the bench, tt) gives p1 = 0.621 against 0.900, with the other coefficients unchanged. DAC_TRK and HOLD_TRK were not run alone in the converter. Not fixed: the order must be built into loop_switches, for example by holding SEL2's tail and S1ON's release until D1ON is low.

