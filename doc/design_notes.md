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
- The convert bench at tt stops with "timestep too small" (step 6.3e-20 s, no node named) at the start of a falling clock edge in a decision cycle. Every failure seen, in the convert, supply and cal benches, fell exactly on a falling edge of cycles 4 to 8 of a conversion or of the search. Changing reltol, the maximum step, itl4, the shunt, trtol or the sequencer's output delay only moved the failing edge, and trapezoidal integration ran through but decided wrongly. The d_cosim model truncates the analog step with temporary breakpoints when the co-simulated logic answers, which is the first suspect. Not fixed yet.
- At slow_cold the first code after the input steps from −1/4 to +1/4 FS came out 59 for 64, while every later code was within 1 LSB. The DAC's input switches settle a 1 V step to 5.4 LSB in the 385 ns of tracking at ss (DAC settling bench), so they need more width at slow_cold. Not fixed yet.
- The calibration search lands on code 19 at tt, where the nominal code 12 is within 0.1% of the target gain. The response that the search measures is smaller than A·k·β·Δ by about 8% at tt and moves by +9% at slow_cold and −11% at fast_hot. Not fixed yet.

## Layout of loop_core

Figures in this section come from `signoff extract` and `signoff run signoff/loop_core.toml` on the extracted layout unless an entry says otherwise.

- LVS could not read the cap sizes of the schematic, because they came from `.func side()` and the sign-off reads a size only as plain arithmetic on parameters. Each cap side is now a parameter (side_cs1 and so on) with the same formula.
- The schematic's wire-load capacitors are ideal elements, which LVS refuses. They were taken out once the drawn layout matched, and the extraction now stands in for them.
- TopMetal1 width errors (TM1.a) appeared where the tab of a cap's top plate met the plate. The kit's cmim cells inset their TopMetal1 plate by a different amount for each size (from −0.055 to 0.34 µm), so a tab at a fixed offset left a 25 nm sliver outside the plate. Each tab is now aligned to its own cell's plate edge.
- PMOS cells on one gate bar, 0.5 µm apart, left 0.14 µm between their pSD layers (pSD.b). One pSD shape now covers each run of cells.
- A gate pad of 0.26 µm × 0.26 µm of metal1 is under the minimum area (M1.d). The pads are 0.4 µm tall.
- At the corners of the guard ring the contacts of the horizontal and the vertical sides overlapped into bars (CntB rules). The vertical sides start their contacts 1 µm in.
- Via landings, 0.29 µm tall, stood 15 nm proud of the 0.26 µm tracks, and two landings 0.04 µm apart on one track made a notch (M3.b). Tracks are now as tall as the landings.
- The first floorplan placed every row from the left edge, both input pairs side by side and every trunk on the left. X2P carried 43 fF against 19 fF on X2N, OUTP and OUTN carried 114 and 117 fF, and settling at tt rose from the schematic's 94 ns to 153 ns. The rows are now placed about the centre line, each pair is split into mirrored half wells around the loads, and the trunks of P and N nets are mirrored, which brought X2P and X2N to 30 fF each.
- Tracks were still packed without regard to the net, so X1P lay beside X2P (5 fF) and X2N (4 fF), and OUTN ran beside D0 along a full-width track (25 fF). The virtual grounds, outputs and hold nets now run on tracks with an empty track beside them, the two integrators at opposite edges of their channel. That brought X1 to 17 fF, X2 to 23 fF and the outputs to 56 and 63 fF, with under 1 fF between X1 and X2, and settling at tt to 84 ns.
