# Design failures and their fixes

Each entry is a failure met while building the first cut, with its cause and the fix that was made. Figures come from schematic simulations at tt unless an entry says otherwise.

## DAC

- The DAC's operating point failed (NaN, then a four-minute transient start) with RST low. The top plates float, with only capacitors and the kit's 55 mΩ series resistors on them. Block benches now start with RST high, and the AC weight bench adds 1 GΩ from each top plate to VCM, which scales every bit alike.
- A settling test drove code 128 against a +0.99 V input, which pulls a top plate to −0.2 V and turns the reset switch on slightly (2.2 LSB drift). A SAR never tries that code, so the test now uses a −0.99 V input.
- At slow_cold the first code after the input stepped from −1/4 to +1/4 FS came out 59 for 64. The input switches were not the cause: widening every transmission gate four times left the tracking error of the DAC settling bench near 6 LSB. The input step kicks one top plate up to about 1.1 V, where the 8 µm reset switch has only VDDA − VCM = 0.58 V of gate drive and sinks 20 to 40 µA, so that plate was still 33 LSB off VCM after the 385 ns of tracking and kept current flowing through the input switches. The reset switches are now 16 µm, and the settling bench tracks the full-scale step to 0.17 LSB on the bottom plates and 0.10 LSB on the top plates at slow_cold. The convert bench at slow_cold now gives 63 as the first code after the step, and no code is more than 0.94 LSB off. The wider switch leaks more at fast_hot, where a top plate held 0.47 V below VCM drifts 0.24 LSB in 1.1 µs (0.09 LSB at 8 µm). Only inputs near full scale hold a plate there, and only during the first decisions.
- The transmission gates followed TRK and rst_g together, which held only while the two lines fell on the same edge. In the skew bench at tt, a TRK falling 3 ns ahead of RST let the gates start to open 2.3 ns before the top switch, and an RST rising 3 ns ahead of TRK closed the gates 0.1 ns before the bits had let go of their references. The gates now close when rst_g and trk_d are both high and open when either falls. trk_d follows TRK 5 to 10 ns late on the way up and about 12 ns late on the way down (weak devices into a unit cap), and the bits are held off while TRK is high or the gates are closed. The skew bench passes at tt, slow_cold and fast_hot with 3 ns of skew either way.

## Comparator

- With a weak tail or an extra integrating capacitor, the latch hung at its balance point (both outputs at 0.6 V) when the maximum time step was 2 to 5 ns. Gear integration damps the unstable mode once the step grows. The tail is now strong and the input units are wider for noise instead.
- Near-balanced inputs (about 0.25 mV net) decide wrongly at ff with a 2 ns maximum step and rightly with 50 ps. In the converter such a decision costs less than an LSB and the remaining bits absorb it, so the benches keep a 20 ns maximum step.
- On the real hold network with the latch firing, the second pair of 13 fingers against 4 weighed g = 1.86 instead of 3.25 (second_pair bench, schematic, tt), so g·α was 1.63 where the filter needs 2.59. The latch lifts the common mode of FP and FN by 66 mV while it fires, because the second pair's source jumps by about 0.3 V as the tail turns on and its drains rise under the gate overlap, against about 0.6 pF on FP. With one tail for both pairs the raised gates starve the second pair, and 21 fingers gave only g = 2.40, since the kick grows with the width. Each pair now has its own tail, and the ratio of the tails sets g.
- With separate tails of L 0.52 µm, g was 2.90 at tt but 1.68 at slow_cold. At 1.08 V and 0 °C the tails sit in triode with 30 to 90 mV across them, so the kick on FP still cuts the second tail's current. A longer, weaker tail leaves more voltage across itself: L 1.04 µm gave 2.99 and 2.13, L 2.08 µm gave 3.20 and 2.77 (ratio 3.25), and L 4.16 µm with a ratio of 3.0 gives 2.93 and 3.21. The slower latch decides a 0.5 mV input in 5.6 ns at tt and 9.0 ns at slow_cold, far inside the half cycle before the sequencer samples it, and its noise fell from 1.15 to 0.62 mV at tt with the longer integration.
- A NOR latch fed straight from outa and outb, tried in place of the two inverters and two NAND gates of the output latch, decided +0.5 mV wrongly at every corner. The NOR gates' output swing couples back into the StrongARM outputs while they regenerate, and the latch powered up at its balance point. The inverters stay. Only the output inverter and the latch's own clock inverter were removed.
- The comparator bench decides −2.9 mV on the main pair against +1 mV on the second pair as 0 at slow_cold, with the cells before and after that change, so the second pair's weight at slow_cold is below 2.9 there. Not fixed yet.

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
- In the sign-off run of a fresh clone, ngspice stopped mismatch draw 1 of the cal bench at tt with "timestep too small" at 49.336 us (step 1.25e-20 s, no node named), 4.9 ns after a rising clock edge inside the search. A copy of the run stops at the same point. A trace of the comparator there shows a decision that starts near balance (top plates equal, FP − FN = −2.0 mV): the latch nodes stay under 0.5 V for about 4 ns, and the step through that slow regeneration grows to about 0.2 ns while the difference of outa and outb doubles in 0.2 to 0.3 ns, so the step reaches about 0.7 of the growth time constant. Newton diverged at the next step. At under 1 fC on those nodes the 1e-15 C charge tolerance sets their truncation limit. With 3e-16 C the same run passed the point, at 20% more CPU time to 52 us. A copy with 1 fF of wire load on each latch node also passed, but that raises the nodes' charge and so loosens their tolerance, and it was not kept. The search drives the comparator towards balance by design, so the cal bench alone now runs at chgtol = 3e-16, and its search analysis stops about one clock period after CAL_DONE rises instead of at 125 cycles, which saves the conversions that followed the search. With both, `signoff sim signoff/bowsar.toml cal` ran the three corners and the five draws through, with the codes of before at the corners and in draws 2 to 5, and draw 1 found code 12 (0.06%).
- On the extracted loop_core the search at tt ended on code 15 (3.2%) where the schematic's ended on 13, and the loop_filter bench balanced at 8.36 V/V against 8.07. The routes of FP and TP run side by side to the target cap and add 0.97 fF on P and 1.05 fF on N, 3.6% of its 27 fF, while the wiring on the amplifier's side moves the balance by only about 0.2%. Ctgt is now drawn at 26.0 fF, and the cal bench on the extracted core finds code 13 at tt (0.29%) and code 26 at fast_hot (0.73%). A run on the schematic alone, which has no wire loads on FP and TP, now puts the null 3.7% low.
- The frozen noise of one search decision stays above its 1.5% share of the error budget at fast_hot after three attempts. The first estimate, with the step charged into the amplifier's input, gave 1.64 to 1.89% (3 sigma, estimate from .noise and kT/C). Tying X1 to the top plates with 2 pF of Ccal on it and 500 fF on each hold plate cut the X1 and hold terms, and the comparator with long separate tails cut its own term from 0.98 to 0.54% at tt. The cal_noise bench on the extracted core now gives 1.41% at tt, 1.36% at slow_cold and 1.58% at fast_hot, where X1's kT/C (0.99%) and the amplifier's noise at f (0.96%) are the largest terms. With the other budget terms as measured (rounding 1.15%, truncation 0.4%, drift 0.4%, offset point 0.2%) the total stays near 3.7% at fast_hot, inside 5%, but the row stands in signoff/pending with its best figure of 1.58%.
- The amplifier's term at f integrates the .noise spectrum flat from 100 kHz to 10 GHz. Weighted instead by the comparator's integration over t_int (|sinc(f·t_int)|², t_int = 2.77 ns) and by the difference against the reference 1.9 µs earlier (1 − cos 2πfT), the same spectrum at fast_hot gives 241 µV against 260 µV, because 214 µV of it lies below 10 MHz. The total would be 1.54%, still above 1.5%, so the bench keeps the flat estimate. The three attempts are recorded in doc/records/, which the cal_noise row names.
- The first codes after the search were wrong at slow_cold while DOUT_VALID marked them valid. The startup bench (`signoff sim signoff/bowsar.toml startup`, search from reset release with TRIM_BYPASS low, then six conversions at +1/4 FS) gave codes 55, 78, 56, 66, 63 and 64 after finding code 6, 14.33 LSB off with the offset removed, against 3 LSB at tt and 2 LSB at fast_hot. The last +Δ measurement leaves the amplifier's outputs about 109 mV apart and X1 and X2 13 to 16 mV off VCM. The single clear cycle put them on VCM through the vg_rst switches and released the hold half a cycle later, but at slow_cold the virtual grounds relax with a time constant of about 300 ns, because the reset switches have little gate drive at 1.08 V and see Ci through the amplifier's gain. FP − FN was −11.2 mV 0.1 period before the first decision, where conversion keeps f within about ±1.5 mV, and the loop rang for about five conversions. No bench converted after the search: the convert bench loads its trim through TRIM_BYPASS, whose clear starts from the reset state, and the cal bench stops in the first conversion. The clear phase now lasts three cycles and releases the hold on the falling edge of the last, so CAL_DONE comes 96 cycles after the release (6 with TRIM_BYPASS high). Wider reset switches would have changed loop_core and its layout, and the longer clear costs two cycles once a reset. The same bench then gave (README, runs A and H) 64 at every conversion at tt and fast_hot and 63 to 65 at slow_cold (1.17 LSB), with f within 0.25 mV before the first decision. In six mismatch draws at tt (README, runs H and I) f stood −6.74 to 8.44 mV off before the first decision, and the fourth draw's first code (70 for 64) fails the convert row, which binds at the corners without mismatch. We take that f to be the amplifier's offset times its gain, held through the clear, and have not traced it further. If so, a longer clear would not remove it. The clear is left at three cycles, and the datasheet asks the decimation filter to treat the first codes after CAL_DONE as settling.
- The first post run of the startup bench on the fixed design stopped on "no conversion has its input at a code centre": the input read at each track release was 63.6 to 63.8 LSB for a source at 64. The opening input switches kick INP and INN through their 1 kΩ, and on the 10 ns table the interpolation at the release weighed in the row after it. Every converter post now reads the input on the last row before the release.

## Sequencer and co-simulation

- vlnggen names its library after the first source that ends in .v, and with only .sv sources it wrote a hidden file. The build links the wrapper in as a .v file.
- Verilator's options must follow `--` on the vlnggen command line, otherwise ngspice rejects them.
- A 45-bit output port came back wrong above bit 31, because the d_cosim shim tests bits with an int shift. The wrapper now has two output ports of 13 and 32 bits, high part first.
- d_cosim takes each vector MSB first, so the instance lists run from the top bit down.
- If the library does not load, d_cosim prints a message and runs on with every output at 0. The smoke test fails on that message and on CAL_DONE.
- Five lines (dac_trk, dac_rst, hold_trk, hold_con and dac_bit) rise on one clock edge and fall on the other, so each is the XOR of a rising-edge and a falling-edge register that never change in the same half cycle. The output cannot glitch, and synthesis finds no latch.
- The logic bench's reference sequencer first applied each +Δ decision to the trim bit of the measurement that followed it, and expected trim 20 where the RTL held 8 after the first bit. The RTL was right. The reference now takes the bit of the cycle before the edge.
- With the plan's gain law scaled by 1.32, the code nearest 8 V/V is 1 (8.09 V/V), but the search ends on 0 (7.87 V/V). The target cap puts the null half a nominal step (1.06%) above 8 V/V, while the step at that scale is 2.9%. The +Δ compare is also made against D− rounded down, which lowers the null by up to one LSB at the comparator, 0.8% of gain in the plan. The logic bench therefore counts a failure for any scenario whose nearest code is not certain to read low or whose next code is not certain to read high, and its scenarios keep clear of both cases.

## Logic flow

Figures in this section come from the kit's OpenROAD flow on bowsar_ctrl (`make flow`, or its stages run one at a time on one thread while the constraints were set up).

- After clock tree synthesis with buffers every 100 µm, the root buffer drove all 16 leaf buffers, twice Liberty's fanout limit of 8 (report_check_types at the slow corner). A buffer every 50 µm adds a level to the tree, and no pin is over the limit now.
- With a clock uncertainty of 0.2 ns on hold as well as setup, hold repair after the tree inserted 95 buffers (18% of the cell area). Jitter does not shorten a hold path, which launches and captures on the same edge, so the hold uncertainty is now 0.05 ns and the repair inserts 17.
- check_setup reported rst_n without an input delay, because it had only the false path. It now has a placeholder delay of 0 under the false path, and the bench fails on any check_setup message.
- The 15 registers on the falling edge are clocked through an inverter, which the flow copies beside each of them. The tree builder then warns once for each copy that its net has a single sink (CTS-0041). The warning is expected and nothing was changed.
- In the bench's check for unannotated drivers, `get_nets -of_objects` on a pin without a net returned the string NULL and not an empty list, and the next command stopped the session. Both answers now count as no net, which covers the tree's dummy loads.

## Whole converter

- The operating point of the whole converter does not converge, because the top plates, the virtual grounds and the hold nodes float at DC. The converter benches start from `uic` with the reset held, and the sequencer's reset and clear phase set every floating node before the first judged code.
- The first whole-converter run cost about 165 CPU seconds a conversion with reltol = 1e-4 (9,000 accepted time points and 40,000 iterations for 22 µs), against a plan of 20 to 30. Transistor evaluation took 86% of it. reltol = 1e-3 with Gear integration cut it to about 105 seconds.
- XSPICE A devices make ngspice reduce trtol to 1 for the whole circuit, which more than doubled the time points. The sign-off start-up file sets `xtrtol=7`, the analog default, and a conversion's CPU time fell by a further third with the same codes.
- The second pair's kickback lifts the hold network by about 0.28 V of common mode while the latch regenerates, because in the search's compares both plates of each hold cap float (seen on FP and FN at tt in the cal bench, 50.1 µs). The next clock edge then stopped the cal bench at tt with "timestep too small". 10 TΩ from every node to ground (rshunt) lets the run go on and moves a hold cap by under 10 µV a conversion. The kickback itself is not fixed: the latch still lifts FP and FN by about 100 mV at every decision. In calibration the hold plates now hold through it (Calibration, below), and in conversion the flipped hold keeps both plates of each hold cap on driven nodes.
- A 250 fF cap from each amplifier-side hold plate to ground, tried against the kickback, made the cal bench stop at 7.4 µs instead, so it was taken out.
- With reltol = 1e-3 the comparator decided wrongly at an effective input of about 5 mV (1.4 LSB), in the first conversion at +1/4 FS of the convert bench at tt, so that code came out 5 LSB low and the row failed. The comparator's internal differences are then below the Newton tolerance of its 1.2 V nodes. Every converter bench now runs at reltol = 1e-4, which costs about 1.7 times the CPU time.
- At reltol = 1e-4 without a shunt, the cal bench stopped with "timestep too small" at tt, and at 1e-3 the convert bench did too, at tt and fast_hot, each at a different instant. 10 TΩ from every node to ground (rshunt, above) removed the failure in every run tried.
- Trapezoidal integration ran the convert bench at tt without a failure and at 26 CPU seconds a conversion, but one code came out 4 LSB off, so Gear integration is kept. maxord = 1 stopped at the first time step.
- The convert bench at tt stops with "timestep too small" (step 6.3e-20 s, no node named) at the start of a falling clock edge in a decision cycle. Every failure seen, in the convert, supply and cal benches, fell exactly on a falling edge of cycles 4 to 8 of a conversion or of the search. Changing reltol, the maximum step, itl4, the shunt, trtol or the sequencer's output delay only moved the failing edge, and trapezoidal integration ran through but decided wrongly. The d_cosim model truncates the analog step with temporary breakpoints when the co-simulated logic answers, which is the first suspect. Not fixed yet. With the flipped hold network and a tail for each comparator pair, the convert bench at tt ran its 32 conversions through at reltol 1e-4 and a 50 ns maximum step. The cause of the earlier stops was not found, so they may come back.
- At slow_cold the first code after the input steps from −1/4 to +1/4 FS came out 59 for 64, while every later code was within 1 LSB. The DAC's input switches settle a 1 V step to 5.4 LSB in the 385 ns of tracking at ss (DAC settling bench), so they need more width at slow_cold. Not fixed yet.
- The convert bench at tt stopped with "timestep too small" at 78.9 µs with a 50 ns maximum step, on a falling clock edge in a decision cycle. Every stop seen then fell on a falling edge of cycles 4 to 8, and changing reltol, the maximum step, itl4, the shunt, trtol or the sequencer's output delay only moved it. A 10 ns maximum step ran that bench through once. With the DAC and comparator of this revision, the same bench at 10 ns stopped at 150.871 µs, 1.77 ns after a rising clock edge (step 1.25e-20 s, delmin/8). A copy of the run stops at the same accepted point (49,205 rows), also with itl4 = 50.
- The last accepted points of that stop show the comparator regenerating after a −15 mV decision (outa and outb at 0.20 and 0.37 V) while the step grew through 28, 42, 46, 58, 69, 77 and 95 ps. The latch nodes hold a few femtocoulombs, below the default chgtol of 10 fC, so their truncation error hardly limits the step, and the next step spanned several regeneration time constants. Newton diverged there, and every shorter retry started from the diverged iterate (with ngdebug every node is NaN, and vrefp is only the first one named). Three breakpoints at 1.27, 1.47 and 1.67 ns after that edge, added to a copy of the run, carried it past the stop. The fix is chgtol = 1e-15, in the sign-off options and in the block benches' model includes. Through regeneration the steps then fall from 30 to 100 ps to 9 to 15 ps, at a cost of 39% more Newton iterations (one-conversion deck at tt, 29,291 against 21,053). The converter benches keep the 10 ns maximum step.
- A conversion costs far more than the plan's 20 to 30 CPU seconds. In a one-conversion deck at tt (21 clock cycles from reset, 10 ns maximum step, 22,566 Newton iterations), PSP evaluation took about 72% of the CPU time and the sparse factor and solve 7% (perf). A decision cycle takes about 260 accepted time points: 77 from the maximum step, about 40 at each clock edge even with the circuit idle (15 from the clock source's own breakpoints and 12 from the comparator's first clock inverter following the 1 ns ramp), about 40 for the comparator's decision, about 40 for the DAC's bit update and about 25 for the sequencer's outputs. Holding one activity at a time saved 19% of the iterations for the comparator, 11% for the DAC bits and 6% for the loop filter. Of the simulator settings, 200 ps clock edges saved 7%, a 20 ns maximum step 6% and a 100 ps d_cosim delay 3%, while 300 ps bridge edges, maxord and itl4 changed nothing. The DAC and comparator of this revision need 6.7% fewer iterations with two more transistors (418), and chgtol = 1e-15 then adds 39%. The convert bench at tt now reports 133 CPU seconds a conversion with two converter runs sharing the machine, against 96 seconds for the run at 10 ns before this revision. Not fixed: most of the cost lies in the clock edges, the maximum step and the 418 transistors evaluated at every iteration, 191 of them in loop_core and loop_switches.
- The calibration search lands on code 19 at tt, where the nominal code 12 is within 0.1% of the target gain. The response that the search measures is smaller than A·k·β·Δ by about 8% at tt and moves by +9% at slow_cold and −11% at fast_hot. The step reached X1 as charge from Cs1 into the amplifier's own input capacitance. It now reaches X1 as a voltage, with X1 tied to the top plates and Ccal on X1, and the null moves by 0.4% between the corners (Calibration, below).
- With separate comparator tails, the convert bench at slow_cold stopped with "timestep too small" (6.25e-20 s, no node named) at 37.0 µs, 8 ns after the rising edge of the second decision of the fourth conversion. The stop falls inside the latch's regeneration, which the long tails stretch to about 9 ns at slow_cold, while the first cut's strong tail ran through slow_cold. A copy of the same run with a 10 ns maximum step ran through to 100 µs (nine codes in 1,146 CPU seconds). Its codes at −1/4 FS were −63 to −65, and the first code after the step to +1/4 FS was 58 for 64, the DAC tracking miss seen before at slow_cold. Every converter bench now runs at the 10 ns maximum step with chgtol = 1e-15 (Simulation, above).

## CPU time of the converter benches

Figures in this section come from a two-conversion deck at tt: the convert bench cut to 27 clock periods after CAL_DONE (26.4 µs, 34.3 clock cycles from time zero) without the weight analysis, run by `signoff sim` with the sign-off options, and `rusage all` after the run. Four to seven ngspice runs shared the 8 cores throughout, so the CPU seconds carry some tens of percent of noise from the shared caches, while the iteration and time-point counts do not. A conversion's CPU time below is the run's analysis time scaled to 13 clock cycles.

- Magic writes loop_core as 191 transistors, one per finger, against the schematic's 63, and 12 of them are dummies with all four pins on one net. Every converter bench evaluated all of them at every iteration. `make extracted` now joins Magic's parallel fingers (same nets with drain and source in either order, model, W and L) into one device with m = N, whose junction areas and perimeters are the mean of its fingers' with turned fingers swapped, drops transistors and resistor segments whose pins are all on one net, and keeps every capacitor (layout/merge_fingers.py). The converter configuration simulates the result, and signoff matches it against the schematic. The fingers are joined with m and not ng, because the kit's PSP card differs with ng: four 1 µm fingers gave a drain capacitance of 3.00 fF as fingers and with m = 4, and 2.41 fF as one device of w = 4 µm, ng = 4 with the same junction areas (AC at 1 MHz, tt). The deck took 458 CPU seconds with Magic's netlist (54,124 iterations, 12,909 accepted and 3,866 rejected time points, 2,991 equations) and 346 seconds with the joined one (54,221 iterations, 12,959 and 3,860 points, 2,597 equations), 173 against 131 seconds a conversion. Both converted −64 and −65, the top plates, amplifier outputs and hold nodes agree within 1.6 mV on a 10 ns grid, and the settle bench at tt gives 87.26 and 58.81 ns on the joined netlist against 87.26 and 58.80 ns on Magic's. Kept.
- No schematic cell has identical transistors in parallel as separate instances. The flattened comparator (38 transistors), loop_switches (104), sar_dac (190) and loop_core (63) were searched for devices with the same gate, bulk, drain and source nets, model and size, and none were found. Nothing was changed.
- KLU in place of the sparse solver (`klu` in the sign-off options) had not finished the deck after 1,170 CPU seconds, three times the sparse solver's whole run, and the run was stopped. Not kept.
- No transistor was found that does no work. The trim buffers of loop_core (20 transistors) see static lines during a conversion, but every control line enters its block through a buffer of its own by design, and every inverter pair in loop_switches and the DAC drives both of its outputs.
- As a measurement only, the DAC's 1,024 unit caps were joined into one cap_cmim with m per bit and side. The deck then took 317 seconds (54,204 iterations, 1,593 equations) against 346, with the same codes. The unit caps are kept, because each must draw its own mismatch in the mismatch runs.
- `signoff sim signoff/bowsar.toml convert --corner tt` on the joined netlist, with four to six other runs on the machine, was stopped by the bench's 60-minute time-out before its first analysis ended. The convert bench then held 32 conversions and the weight analysis, about 80 CPU minutes at 131 seconds for 13 cycles. The shaping conversions and the weight analysis now run in a bench of their own, so convert holds its 24 code-centre conversions, and its time-out is 110 minutes.
- The 30-second target stays unmet after three attempts, each recorded above: the first cut's settings (xtrtol = 7 and Gear, 165 to 105 seconds), the sweep of simulator settings and the thinner DAC and comparator (96 seconds, before chgtol = 1e-15 added 39% of iterations), and the joined extraction of loop_core (173 to 131 seconds on the shared machine). The best figure is about 131 seconds a conversion at tt.
- What remains is about 1,600 Newton iterations a clock cycle (20,500 for 13 cycles) over 395 transistors and the DAC's 1,024 unit caps, each cap with its own 55 mΩ series resistor and node. In the joined deck the matrix load took 82% of the analysis time, the factor and solve 11% and the truncation error 4%. perf, over the first 150 seconds of the same deck, put 49% of the CPU time in the PSP module and 14% in the maths library that it calls. About 23% of all time points are rejected and recomputed. The 30-second target needs more than four times fewer device evaluations, which the rules of the converter benches (reltol 1e-4, Gear, chgtol 1e-15, a 10 ns maximum step, every transistor and unit cap simulated) leave no room for.

## Behavioural model

Figures in this section come from the model (model/, `python3 -m pytest tests/test_model.py`) and from the sndr bench's block runs on schematic loop_core at tt, unless an entry says otherwise.

- The first SNDR routine windowed the record with a 4-term Blackman-Harris window and read 93.6 dB for a pure −3 dBFS sine with no noise at all, and 93.2 dB for the designed loop with an ideal quantizer. The window's sidelobes sit 92 dB below the tone and fall slowly, so their sum over the 327 bins of the band sets the floor. The record is now coherent (49 cycles in 16,384 conversions, 299.1 Hz) with no window, and the designed loop gives 103.0 dB, the plan's figure.
- With the second pair's weight of the wrong sign the loop ran away, its states overflowed to NaN, every comparison then came out false and the record held one constant code, which the SNDR routine could only refuse as having no noise. A run whose states leave a 2.4 V differential swing now stops with an error that names the diverged loop.
- A flat-floor test with lossless integrators and g = 0 ran into the same error, because an integrator with no feedback accumulates the residue's mean. That test now uses the designed leaky loop (p = 0.9) with g = 0.
- ngspice's control language has no floor(), so the first gain run could not set the trim lines bit by bit for each code, and every alter failed. The trim lines of the gain run are now B sources that follow a swept level on vcode, so one DC sweep steps through all 32 codes.
- That sweep on loop_core with loop_switches took 64 CPU seconds, because the operating point of the switch network's floating plates needed gmin stepping at almost every point. loop_core alone gives the same gains within 0.02% (7.838 against 7.836 V/V at code 12, tt) in 7.8 seconds.
- The first noise analyses of the balance run printed nothing. A .noise input source needs an AC value, and `destroy all` had also removed the vector that held the supply level. The sources now carry `ac 0`, and the level is kept in a control variable.
- The DAC's top-plate capacitance came out as 0.12 F, from an inverted admittance. It is now Im(1/V)/ω for a 1 A AC injection, 20.6 pF at tt.
- The first command run stopped at once on an unknown subcircuit sar_dac. For a command bench, sign-off's netlist holds the bench's own cell only (loop_core). The other blocks are now taken from their schematics, as the configuration simulates them.
- The loop_filter bench's 13-cycle frames cost 67 CPU seconds. Frames closed up to four cycles give every coefficient within 0.4% and cost about 40 seconds. A 20 ns maximum step instead of 5 ns saved under 10%, because the switch edges set the step.
- The first estimate of the amplifier's noise in u1 integrated the amplifier's output from 1 kHz to 10 GHz and gave 441 µV rms at tt, which alone held the model to 73 dB. Its density stays near 5 nV/√Hz up to 10 GHz, and X1 carries the same high-frequency noise, which Ci1 does not hold. A resistor across Ci1 that gave the integrator a DC path also pulled X1 to 0.37 V. The run now reads the voltage across each Ci1 through probes that load nothing, from 50 kHz up, with X1 on 10 GΩ to VCM (0.508 V): 144 µV rms at tt.
- With mismatch the three frames gave nonsense. In the second draw at tt the amplifier and its output clamps left offsets of 1.6 to 4 mV on u against 6 to 12 mV of signal, the solve gave p2 = −3.16 and b2a = 6.4, and the model's loop ran away. In the first draw the loop stayed stable but p2 came out 0.58 and b2b 0.07, and the bench printed 78.8 dB from them. The frames then ran a second time within the same transient, after a second clear cycle, with the residues reversed, and every state was half the difference of the two halves, so offsets drop out. The third frame's u1 must also follow the recursion of the first two within 2%, which the two draws missed by −13% and +204%.
- In the first draw the gain run and the balance run put the null at 7.47 V/V where the nominal run had 7.76, because each ngspice run draws mismatch for its instances in the order of the deck, and loop_core came after other devices in one deck and first in the other. loop_core now comes first in every deck of the bench, and the balance run measures the gain at its own code. A limit of 0.2% on the two gains then stopped both draws at fast_hot (8.030 against 7.943 V/V), because loop_switches loads the amplifier's outputs, which the gain run leaves out: at fast_hot without mismatch the gain run reads 0.4 to 0.9% above the loop_filter bench at codes 0, 12 and 31, and at tt and slow_cold within 0.1%. The gain table is now scaled to the balance run's gain at its code, and only a ratio more than 3% from one stops the bench. That limit does not catch every draw that differs, since two instances of the amplifier differ by about 4% rms.
- Draw 1 at slow_cold still stopped on the recursion check with the reversed half: the third frame's u1 was 35% off. The second clear cycle did not reset the loop as the first had: at its end the outputs were −6.93 mV apart against −4.69 mV after the first, and f −11.46 against −5.91 mV, so the two halves started from different states, which the half difference keeps. The reversed frames are now a second transient from the same operating point, after `alterparam` and `reset`.
- Every operating point of the balance run after its lines are altered failed gmin and source stepping at reltol 1e-4 and ended in a transient operating point, which cost several CPU seconds each. At reltol 3e-3 (below) every one of them converges by gmin stepping, and no deck of the 60 runs at tt, slow_cold and fast_hot fell back to a transient operating point. The amplifier's noise in u1 then comes out 0.6% higher at tt (140.65 against 139.83 µV), since the transient operating point had left the 10 GΩ nodes short of their DC levels.
- The convert post's model run needs the corner's header and the configuration's cells. A deck bench's post gets SIGNOFF_HEADER and SIGNOFF_NETLIST in its environment, but in a trial on a copy of the configuration with a two-resistor deck and a post that printed its environment, the header file named there did not exist in the run's folder. The post now takes the header from the lines of run.sp above its `.include cells.spice` and the cells from the run's cells.spice.
- The SNDR against input level of draw 1 at tt on the extracted core (`signoff sim signoff/bowsar.toml sndr --corner tt --samples 2`, then `make plots`) leaves the line of 1 dB per dB near −14 dBFS and reaches only 67.6 dB at −11 dBFS, against 80.1 dB at −3 dBFS. The record at −11 dBFS holds a third harmonic at −80 dBFS. The same converter with binary bit weights gives 72.5 dB there, so the harmonic comes from the simulated weights of the draw (MSB 0.032 LSB light). The rows judge −3 dBFS only. Not fixed.

### CPU time of the sndr bench

One run of the bench cost 110 to 180 CPU seconds, so its 60 runs (three corners, 20 draws) did not fit beside the converter's benches in CI. The attempts below were made on the decks that the bench wrote for tt draw 1 on the extracted loop_core, run one or three at a time while two other ngspice jobs held cores, so their CPU seconds carry about 20% of noise. The reference is the bench as it was: frames 80.9 s with p1 0.90015, b1 0.8227, p2 0.88993, b2a 0.45479, b2b 0.35693 and α 0.84351, balance 45.7 s with a swing of 302.95 µV and a gain of 8.06721 V/V, cal_noise 21.9 s, gain 8.4 s and DAC weights 5.5 s.

- The frames and the balance make no comparator decision, so they do not need the header's reltol of 1e-4. At reltol 1e-3 with chgtol 1e-14 the frames took 32.9 s, but p2 moved by +0.4%, b2a by −1.3% and b2b by +1.2%. With chgtol kept at 1e-15 they took 36.2 s and every coefficient stayed within 0.17%. chgtol 3e-15 at reltol 3e-3 moved b2a by −1.6%. chgtol therefore stays at 1e-15.
- A 20 ns maximum step cut the frames at reltol 1e-3 to 25.3 s with the same coefficients to four digits, and 100 ns at reltol 3e-3 to 17 to 22 s, within 0.06% of the reference (p1 0.89986, b1 0.82256, p2 0.89029, b2a 0.45476, b2b 0.35716, α 0.8434). At reltol 1e-4 a 100 ns step saved nothing (78.9 s), since the truncation error sets the step there. reltol 1e-2 took 11.7 s but moved b2a by −0.9% and b2b by +0.9%, and 5e-3 was no faster than 3e-3. The frames now run at reltol 3e-3 and a 100 ns maximum step. Each of the two runs still has about 1,000 accepted time points, 45 to 75 in every half cycle with a switch edge and 3 to 5 in a quiet one, so the edges of loop_switches set what is left.
- With a 100 ns step the balance read a swing 11 to 24% high (337 µV at reltol 1e-3, 377 µV at 3e-3), which moves the null by only 0.05% but was not kept. With a 20 ns step it read 303.95 µV in 13.5 s. At slow_cold reltol 1e-3 still let the first operating point and the one for Cs1's noise fail every stepping, and the run took 35.3 s. At reltol 3e-3 every operating point converged, and the balance took 11.9 s at tt (swing 302.6 µV) and 18.5 s at slow_cold, with the same figures within 0.3%. The balance now runs at reltol 3e-3 and a 20 ns step.
- `.option noopiter` made the balance slower (15.0 against 11.2 s), because one later operating point then took 1,654 iterations, and in the frames it saved nothing and moved b2a by 0.26%. Initial guesses at VCM for every loop net (.nodeset) left the slow_cold operating points as they were. Going straight to a transient operating point (`optran 0 0 0`) at reltol 1e-4 took 79.6 s, and its DC sweep failed. None of these was kept.
- Every operating point of the DAC weight, gain and cal_noise decks spent its first 100 iterations failing and then converged by gmin stepping (288 iterations for each of cal_noise's seven). With noopiter the DAC weights took 3.3 s against 5.5 s with the same weights, and cal_noise's operating points 187 iterations. These decks now skip the direct iterations.
- The gain sweep stepped the input outside the code sweep, so each of its 64 points started from the previous code's operating point. With both inputs inside each code it took 4.3 s against 8.4 s, with the same gains within 0.001%. reltol 1e-3 saved nothing there.
- cal_noise's timing of the latch (t_int) ran at a 1 ns maximum step over the whole loop, which sits idle, and took 10 s of its 15 s of analysis. At 10 ns t_int came out 3.5384 ns against 3.5381 ns, and the deck took 15.5 s, or 12.0 s with noopiter. The step is a parameter of the cal_noise deck (comparator_step, 1 ns), and only the sndr bench sets it to 10 ns. reltol 1e-3 would save another 30% but moved the comparator's term by 0.7%, and the cal_noise row itself must keep the latch's settings. A deck with the comparator alone timed the latch in 2.8 s (t_int 3.519 ns), but it would repeat half of the cal_noise deck, and it was not built.
- An ngspice start with the header and netlist costs 0.4 s, so joining decks would save little beside their operating points.
- An `.option` line in a deck is overridden by the corner's header, which the bench appends near the end of the deck. It set reltol back to 1e-4 and made the frames take 78.9 s. The bench now writes each deck's own options after the header.

With all of these, `signoff sim signoff/bowsar.toml sndr -j 3` ran the 60 draws in 58 CPU minutes, and draws 1 and 2 at tt and fast_hot gave the same sndr_db as the bench before, within 0.01 dB (79.852 and 80.366 against 79.849 and 80.375 dB at tt, 79.194 and 79.051 against 79.193 and 79.059 dB at fast_hot), with the same codes, the null within 0.01% and every coefficient within 0.21%. A run took 46 to 61 CPU seconds at tt, 47 to 76 at slow_cold and 48 to 66 at fast_hot, against 114 to 155 before. Draws 1 and 2 at tt run one at a time (`-j 1`) took 54 and 63 seconds, so the spread is not only the machine's load. The 40-second goal is not met. What remains is about 2,000 accepted time points in the two frames runs, the balance's closed-up calibration and the cal_noise latch beside them, and about 20 operating points of 200 to 600 iterations each, at 2 to 3 ms an iteration.

## Switch skew

Figures in this section come from copies of the loop_filter bench at tt on the extracted loop_core, with loop_switches as schematic, in which one control line is moved 3 ns late or early in the conversion frames and the calibration measurements. Each copy runs only the filter coefficients, or only the calibration responses at the found code 15, and is compared with its own run without skew.

- `make convert-skew` runs the convert bench at tt with DAC_TRK, DUMP1 and HOLD_TRK each 3 ns late at the block inputs (a copy of the sequencer's bridges with XSPICE delays, schematic). All 32 codes came out as without skew, but the fit gave p1 = 0.51 instead of 0.90 with a 10.5% residual, and the in-band NTF rose to −24.8 dB. The cause is DUMP1 against SEL1 and SEL2, which swap on the same edge at the start of cycle 11. With DUMP1 late, Cs1 still hangs on X1 while the tail leaves the X1 pair, so X1 moves through Ci1 and Cs1 carries part of u1's charge away when it leaves.
- Every line that moves on that edge had its own hazard. On the revision before the fix, each copy below changed the coefficients of the run without skew (p1 0.908, b1 0.830, b2a 0.456, b2b 0.359, p2 0.888, α 0.891):

| Line moved | p1 | b2a | b2b | p2 | Cause |
|---|---|---|---|---|---|
| DUMP1 3 ns late | 0.546 | 0.458 | 0.356 | 0.887 | Cs1 still on X1 when the tail leaves it |
| DUMP1 3 ns early | 0.907 | 0.457 | 0.352 | 0.891 | Cs1 back on the top plates before Cs2b samples them |
| SEL1 3 ns late | 0.908 | 0.574 | 0.107 | 0.659 | Cs2a joins OUTP to X2 and Cs2t joins OUTN to VCM |
| SEL2 3 ns early | 0.852 | 0.614 | 0.172 | 0.678 | both tails on, so the outputs move while Cs1 and Cs2a are still on them |
| DUMP2 3 ns late | 0.907 | 0.522 | 0.275 | 0.774 | Cs2 still on X2 when the tail leaves it in cycle 12 |
| SEL2 3 ns late | 0.908 | 0.456 | 0.359 | 0.889 | none |

- The nominal edges were races as well. With all lines on time, D1ON and S1ON fell 0.15 and 0.16 ns after the clock edge of cycle 11, and D2ON and S2ON 0.14 and 0.15 ns after that of cycle 12 (a copy that records the gate lines).
- Fix: loop_switches now derives each group that must move second from the gate line of the group that must move first, and takes AMP_EN as a new input (Bowsar design notes, Control lines). S1ON is held until D1ON is low, S2ON and the X2 dump wait for S1ON and hold S2ON until D2ON is low, D2ON falls as soon as AMP_EN does, Cs1 returns to the top plates only once AMP_EN is low, and the hold caps reach the outputs only after S1ON. VG_RST lifts the waits in the clear cycle, and CAL_OPEN lets the hold follow HOLD_CON in calibration. Switch sizes and capacitors are unchanged, and loop_switches has 136 transistors against 104.
- The first cut released S1ON 0.33 ns after D1ON. The run without skew then gave b2a 0.449, b2b 0.370 and p2 0.904: the u2 samples moved by 0.7 and 1.0% and by 93 µV in the third frame. Opening the Cs1 switches kicks the outputs through Ci1, and Cs2a sampled them while they were still moving, so its sample depended on how long after D1ON it was taken (SEL1 3 ns late gave 0.459, 0.355 and 0.885). S1ON now falls 3.3 ns after D1ON (the NOR in front of it has L 2 µm pull-ups), after the kick has settled.
- Cs2t's VCM plate opened with Cs2b's top-plate switch on DUMP2, 3.4 ns before S1ON released its output plate, so the two halves of Cs2a sampled the outputs at different instants. With DUMP2 3 ns late b2b moved by 1.2% and p2 by 0.5%. D2OFF now waits for S1ON as well.
- The bench fits integrator 2 from three frames without a constant term, and the fit is poorly conditioned: 0.1 mV more on r in the third frame moves b2a by 3% and p2 by 1.6%. Coefficients of integrator 2 that differ by 1 to 3% between two runs can therefore come from a few tens of microvolts in u2.
- SEL2 moved 3 ns early everywhere, including the end of the clear cycle, gave b1 +0.6%, b2a −4.8%, b2b +6.5% and p2 +2.5%. At the end of the clear cycle the X2 tail then let go before VG_RST, and the first frame started from a slightly different state, which the fit has no term for. The same move in the conversion frames alone left every coefficient within 0.01%. In the converter the clear cycle comes once, before the first conversion.
- With the fix, the run without skew gives p1 0.907, b1 0.830, b2a 0.457, b2b 0.358, p2 0.889 and α 0.891, within 0.2% of the revision before it. The full bench at tt, run on the first cut of the fix, found code 15 as before, and the later changes act only on edges that the search does not have. Every line moved 3 ns either way in the conversion frames leaves every coefficient within 0.4% of that run:

| Line moved | p1 | b1 | b2a | b2b | p2 | α | Largest change |
|---|---|---|---|---|---|---|---|
| none | 0.9067 | 0.8302 | 0.4567 | 0.3584 | 0.8888 | 0.8912 | |
| DUMP1 3 ns late | 0.9068 | 0.8302 | 0.4563 | 0.3591 | 0.8899 | 0.8912 | 0.2% |
| DUMP1 3 ns early | 0.9068 | 0.8298 | 0.4573 | 0.3571 | 0.8871 | 0.8913 | 0.4% |
| SEL1 3 ns late | 0.9067 | 0.8301 | 0.4575 | 0.3569 | 0.8870 | 0.8913 | 0.4% |
| SEL1 3 ns early | 0.9071 | 0.8306 | 0.4559 | 0.3595 | 0.8900 | 0.8912 | 0.3% |
| SEL2 3 ns late | 0.9067 | 0.8302 | 0.4567 | 0.3585 | 0.8889 | 0.8911 | 0.0% |
| SEL2 3 ns early, frames only | 0.9067 | 0.8302 | 0.4568 | 0.3584 | 0.8888 | 0.8912 | 0.0% |
| DUMP2 3 ns late | 0.9067 | 0.8302 | 0.4562 | 0.3587 | 0.8886 | 0.8912 | 0.1% |
| DUMP2 3 ns early | 0.9067 | 0.8302 | 0.4579 | 0.3575 | 0.8893 | 0.8912 | 0.3% |
| HOLD_CON 3 ns late | 0.9067 | 0.8302 | 0.4566 | 0.3586 | 0.8890 | 0.8912 | 0.0% |
| HOLD_CON 3 ns early | 0.9066 | 0.8302 | 0.4567 | 0.3585 | 0.8889 | 0.8894 | 0.2% |
| HOLD_TRK 3 ns late | 0.9067 | 0.8302 | 0.4570 | 0.3581 | 0.8886 | 0.8920 | 0.1% |
| HOLD_TRK 3 ns early | 0.9067 | 0.8302 | 0.4567 | 0.3585 | 0.8891 | 0.8912 | 0.0% |
| AMP_EN 3 ns late | 0.9066 | 0.8304 | 0.4561 | 0.3594 | 0.8911 | 0.8912 | 0.3% |
| AMP_EN 3 ns early, frames only | 0.9067 | 0.8302 | 0.4563 | 0.3588 | 0.8888 | 0.8911 | 0.1% |

- AMP_EN 3 ns early everywhere, including the end of the clear cycle, gave b1 −1.4%, b2b −12.3% and p2 −4.9%. The amplifier then went off before VG_RST released X1 and X2, and the first frame started from a different state, as with SEL2 above. The clear cycle's release has no built order. It sets only the state that the first conversions start from.
- In the calibration responses at code 15 (a copy running the two measurements with and without the target step), HOLD_TRK 3 ns late or early left the static gain at which the search balances at 8.363 V/V, and CAL_TIE 3 ns early moved it by −0.02%. CAL_TIE 3 ns late moved it by +0.20% (8.380 V/V). The target step and the opening of the tie share the edge of C3, so with the tie late the step reaches the outputs while X1 is still tied to the top plates. Not fixed: the step can wait for D1OFF to fall, as the groups above wait for each other.
- The waits cost settling time. The settle bench (extracted core) gives 89.6 and 62.8 ns for the two integrators at tt, 79.4 and 122.9 ns at slow_cold and 85.5 and 54.4 ns at fast_hot, against 87.3 and 58.8, 77.4 and 117.2, and 86.1 and 51.0 ns in the loop_core sign-off run before it, and a limit of 300 ns.
- The loop_filter bench (`signoff sim`, extracted core) finds code 8 at slow_cold and code 31 at fast_hot, where it gives p1 0.905 and 0.909, b1 0.834 and 0.830, b2a 0.464 and 0.426, b2b 0.351 and 0.393, p2 0.879 and 0.931, and α 0.899 and 0.858. These corners were not run on the revision before the fix. The cal bench (`signoff sim ... cal --corner tt`, run on the first cut of the fix) finds code 15 with a gain error of 3.22% in 94 cycles, against 5%. sel1 stays high through the search, so none of the moved edges occurs in it.
- `make shaping-skew` (the shaping bench at tt with DAC_TRK, DUMP1 and HOLD_TRK each 3 ns late, schematic loop_core) on the fixed loop_switches gives the codes −64, −64 and then 64 and 65 alternating as without skew, an in-band NTF of −32.8 dB and a fit residual of 0.05%, with p1 = 0.897, b1 = 0.807, p2 = 0.899, b2a = 0.439, b2b = 0.348 and α = 0.878. Before the fix the same lines gave p1 = 0.51 and −24.8 dB. The whole convert bench was not run with skew on this revision.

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
- `make layout` stopped once in KLayout because the kit's via_stack PCell could not be imported (a file in /tmp was missing). The kit's PCell library writes each preprocessed module to a fixed name in the temporary folder and deletes it after the import, so two KLayout runs on one machine delete each other's files. KLayout now runs with a temporary folder of its own under build/layout.
- The CI script never built the layout, so loop_core's sign-off would have found no GDS there. It now runs `make layout extracted` before the sign-off runs.

## Overrange and sine benches

- The sine bench was meant to start its sine on the first conversion's sampling edge at t_done + period/2. t_done in the converter benches lies a quarter clock period after the edge that raises CAL_DONE, because t_release sits a quarter period after a rising edge, so the sine started about 190 ns after the first track release (sine bench at tt). The first conversion sampled the flat input at mid-scale, and the fourteenth sampled 1.7 LSB below it instead of repeating it. The comparison with the model is not affected, because the model converts the sampled inputs. The deck's comment now says so, and its timing was kept, so that the deck in the repository is the one that made the recorded run.
- The overrange post first took the offset of the return level from the second half of the eleven conversions after the return. At tt those six still held two codes of the recovery (67 and 71), which put the offset at 0.75 LSB. It now comes from the last three conversions, which the figure needs within 1 LSB anyway, and the same run gives 0.17 LSB. The count stayed at 8.
