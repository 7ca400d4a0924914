# Design failures and their fixes

Each entry is a failure met while building the first cut, with its cause and the fix that was made. Figures come from schematic simulations at tt unless an entry says otherwise.

## DAC

- The DAC's operating point failed (NaN, then a four-minute transient start) with RST low. The top plates float, with only capacitors and the kit's 55 mΩ series resistors on them. Block benches now start with RST high, and the AC weight bench adds 1 GΩ from each top plate to VCM, which scales every bit alike.
- A settling test drove code 128 against a +0.99 V input, which pulls a top plate to −0.2 V and turns the reset switch on slightly (2.2 LSB drift). A SAR never tries that code, so the test now uses a −0.99 V input.

## Comparator

- With a weak tail or an extra integrating capacitor, the latch hung at its balance point (both outputs at 0.6 V) when the maximum time step was 2 to 5 ns. Gear integration damps the unstable mode once the step grows. The tail is now strong and the input units are wider for noise instead.
- Near-balanced inputs (about 0.25 mV net) decide wrongly at ff with a 2 ns maximum step and rightly with 50 ps. In the converter such a decision costs less than an LSB and the remaining bits absorb it, so the benches keep a 20 ns maximum step.

## Loop filter

- An NMOS input pair has gm/gds near 25, so its gain spanned only 0.88 to 1.08 times over the trim codes. A PMOS pair with its body on its source (gm/gds near 100) gives 0.82 to 1.21 times at tt.
- Switching one input pair between X1 and X2 moved about 120 fF of gate capacitance from one integrator to the other, which gave p = 0.874 and coupled the integrators. Each integrator now has its own pair on the shared loads, and the tail is steered between them.
- With each Ci's output plate floating while its integrator rested, X followed the idle pair's collapsing source below VSSA (p1 = 0.845). Ci now stays on the outputs and leaves them only in calibration.
- With the amplifier off, the outputs fell to VSSA, X fell to about 0.08 V and the off switches leaked at fast_hot (p1 = 0.18). The loads are now opened and the outputs held at VCM while the amplifier is off.
- NMOS switches of 0.3 µm at the virtual grounds have 39 kΩ at 0.5 V at slow_cold, so settling took 439 ns. They are now 2 µm (67 ns).
- A parasitic with no memory at each virtual ground (about 10 fF at X1 and 23 fF at X2) caps b below A(1 − p). Cs2a and Cs2b are set in the ratio 1/b1, so that one second-pair weight meets both NTF conditions. That weight comes out at g·α = 2.60 at the top plates, and with the hold-node attenuation α = 0.80 the comparator's second pair is 3.24 times its main pair rather than the 2.53 of the ideal coefficients.

- The input pairs and the tail were drawn as single fingers of 13.5 to 18 um, beyond the kit's 10 um model range. There the PMOS model loses current: a single 18 um finger carries about a quarter less than two of 9 um at the same bias, and 54 um carries almost nothing. Every device is now split into fingers of at most 9 um.
- A tail mirror whose NMOS cascode shared the reference's gate (a self-biased cascode) left the mirror's bottom devices at 25 to 45 mV of drain voltage, in triode, so the tail came out 1.8 times too high and moved with the code. The cascode gate is now the top of a stacked two-diode reference, which puts the bottom devices' drains at their own gate voltage, in saturation.
- With the new trim mirror the gain at fast_hot peaked at code 28 (8.12 V/V) and fell to 8.02 V/V at code 31. The output common mode had reached 0.57 V, 0.24 V below the pair's sources, where the pair's drain conductance rises. A fixed 2 uA sink beside each load lowers the common mode by about 90 mV, and the gain now rises to code 31 at every corner (8.45 V/V at fast_hot).
- The sinks first returned to the load switches' ends, which swing by 0.5 V at enable. Through the sinks' gate capacitance that kicked the mirror gate by 8 mV, and the tail current took 300 ns to recover. The sinks now return to VSSA and draw their current through the output clamps while the amplifier is off.
- The NMOS mirror was first cut off with the amplifier, so its drains collapsed and kicked its gates at every enable. The tail current started about 25% high and settled with a 100 ns time constant, so integrator 2 needed 385 ns to settle to 1% at tt. The NMOS mirror now runs continuously into VDDA through an NMOS whose source sits near the level that it has when on, and settling takes 52 ns at tt and 122 ns at slow_cold.
- The stability bench biased its virtual grounds through 1 TOhm, through which junction leakage lifted them to 0.72 V and nearly cut the pair off, so its phase margins were taken at the wrong operating point. 1 GOhm keeps them within 5 mV of VCM, and its corner stays far below the band of interest.
- The settle bench judged integrator 2 up to the end of cycle 11, across the hold's release at its middle, and reported 385 ns. It now judges it up to the release.

## Calibration

- In the loop filter bench at slow_cold the step reached X1 5% short, and the block search ended at code 9 (+6% of gain). Both Cs1 switches (2 um) and the Ccal switch (1 um) are in series with X1's 2.7 pF while X1 is tied to the top plates, and at 0 °C and 1.08 V they left that node unsettled when the tie opened half a cycle after the step. At 4 um each the node settles to 0.01% in 230 ns.
- The first whole-converter search on the new sequence ended at code 10 at tt (-5.7%) while the loop filter bench found 13. The latch kicks FP and FN by about 100 mV of common mode at every decision, and HP, whose only path to the amplifier was a 1 um switch, followed part of that kick by an amount that depended on the amplifier's output level, which differs between the -delta and +delta measurements. With the comparator on the loop filter bench's hold network the two measurements balanced 7 mV apart in the wrong direction. 500 fF from each hold plate to VSSA holds HP through the kick. The two balances are now symmetric within 0.25 mV, and the converter's search finds code 13 (+0.25%).
- The same 500 fF also cut the frozen noise of a decision. The hold switch's thermal noise reaches f as kT over Cha in series with the rest of FP, about 70 fF, which came to 0.5% of gain at 3 sigma on its own.
- The first cal benches named their gain tables gain_$code.dat, which ngspice reads as a variable named code.dat. The name is now gain_{$code}.dat.
- The cal bench counted 93 cycles to CAL_DONE at fast_hot and 94 elsewhere. CAL_DONE follows the clock edge that raises it within a nanosecond, and on the 10 ns table its crossing fell on the edge's, which the count left out. The count now runs to a quarter period past CAL_DONE's rise.
- The supply bench stopped at slow_cold with "timestep too small" at 80.1 us, on a falling clock edge in a decision cycle of its conversions, before its gain analysis. It now runs with a 10 ns maximum step, as the review of the first cut proposed for the converter's benches.
- In the cal bench's later analyses ngspice stopped once with "timestep too small" at a rising clock edge (12.4 us, node vrefp), as in the converter's other benches. Those analyses now run with a 10 ns maximum step. With it, one of five mismatch draws at tt still stopped, at the falling clock edge of a decision cycle 8.18 us into its code-0 analysis. Each gain analysis passes through one conversion, so the later analyses double the decisions that the bench simulates. Not fixed yet.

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
- The second pair's kickback lifts the hold network by about 0.28 V of common mode while the latch regenerates, because in the search's compares both plates of each hold cap float (seen on FP and FN at tt in the cal bench, 50.1 µs). The next clock edge then stopped the cal bench at tt with "timestep too small". 10 TΩ from every node to ground (rshunt) lets the run go on and moves a hold cap by under 10 µV a conversion. The kickback itself is not fixed: the latch still lifts FP and FN by about 100 mV at every decision. In calibration the hold plates now hold through it (Calibration, below), and in conversion the flipped hold keeps both plates of each hold cap on driven nodes.
- A 250 fF cap from each amplifier-side hold plate to ground, tried against the kickback, made the cal bench stop at 7.4 µs instead, so it was taken out.
- With reltol = 1e-3 the comparator decided wrongly at an effective input of about 5 mV (1.4 LSB), in the first conversion at +1/4 FS of the convert bench at tt, so that code came out 5 LSB low and the row failed. The comparator's internal differences are then below the Newton tolerance of its 1.2 V nodes. Every converter bench now runs at reltol = 1e-4, which costs about 1.7 times the CPU time.
- At reltol = 1e-4 without a shunt, the cal bench stopped with "timestep too small" at tt, and at 1e-3 the convert bench did too, at tt and fast_hot, each at a different instant. 10 TΩ from every node to ground (rshunt, above) removed the failure in every run tried.
- Trapezoidal integration ran the convert bench at tt without a failure and at 26 CPU seconds a conversion, but one code came out 4 LSB off, so Gear integration is kept. maxord = 1 stopped at the first time step.
- The convert bench at tt stops with "timestep too small" (step 6.3e-20 s, no node named) at the start of a falling clock edge in a decision cycle. Every failure seen, in the convert, supply and cal benches, fell exactly on a falling edge of cycles 4 to 8 of a conversion or of the search. Changing reltol, the maximum step, itl4, the shunt, trtol or the sequencer's output delay only moved the failing edge, and trapezoidal integration ran through but decided wrongly. The d_cosim model truncates the analog step with temporary breakpoints when the co-simulated logic answers, which is the first suspect. Not fixed yet.
- At slow_cold the first code after the input steps from −1/4 to +1/4 FS came out 59 for 64, while every later code was within 1 LSB. The DAC's input switches settle a 1 V step to 5.4 LSB in the 385 ns of tracking at ss (DAC settling bench), so they need more width at slow_cold. Not fixed yet.
- The calibration search lands on code 19 at tt, where the nominal code 12 is within 0.1% of the target gain. The response that the search measures is smaller than A·k·β·Δ by about 8% at tt and moves by +9% at slow_cold and −11% at fast_hot. The step reached X1 as charge from Cs1 into the amplifier's own input capacitance. It now reaches X1 as a voltage, with X1 tied to the top plates and Ccal on X1, and the null moves by 0.4% between the corners (Calibration, below).
