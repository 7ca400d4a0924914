.subckt loop_core VDDA VSSA IBIAS AMP_EN T4 T3 T2 T1 T0 VCM S1ON S2ON OUTP OUTN
+ X1P X1N O1P O1N X2P X2N O2P O2N CS1P CS1N CS2AP CS2AN CS2TP CS2TN CS2DP CS2DN
+ CS2BP CS2BN HP HN HQP HQN TP TN FP FN CCP CCN

* Square cap_cmim side in um for a capacitance in fF (1.5 fF/um2 and 40 aF/um of edge). The sides are
* plain parameters because the LVS reads sizes as arithmetic on parameters and cannot call a .func.
.param cs1=400 ci1=377 cs2a=153 cs2b=242 ci2=540 chold=250 cload=500 ctgt=26.0 ccal=2000
.param side_cs1={(sqrt(0.0256 + 6*cs1) - 0.16)/3*1u} side_ci1={(sqrt(0.0256 + 6*ci1) - 0.16)/3*1u}
+ side_cs2a={(sqrt(0.0256 + 6*cs2a) - 0.16)/3*1u} side_cs2b={(sqrt(0.0256 + 6*cs2b) - 0.16)/3*1u}
+ side_ci2={(sqrt(0.0256 + 6*ci2) - 0.16)/3*1u} side_chold={(sqrt(0.0256 + 6*chold) - 0.16)/3*1u}
+ side_cload={(sqrt(0.0256 + 6*cload) - 0.16)/3*1u} side_ctgt={(sqrt(0.0256 + 6*ctgt) - 0.16)/3*1u}
+ side_ccal={(sqrt(0.0256 + 6*ccal) - 0.16)/3*1u}

* INPUT PAIRS
* One pair for each integrator on shared loads, with the tail steered between them. Each pair's gate
* capacitance then stays on its own virtual ground and keeps its charge between phases.
* PMOS in its own well with the body on its source: gm/gds near 100 keeps A = gm*R nearly proportional
* to the tail current, which an NMOS pair (gm/gds near 25) could not.
* gm/ID 22 at 9 uA a side. Fingers stay within the kit's 10 um model range: a single 18 um finger
* carries about a quarter less current than two of 9 um.
xm1p OUTN X1P SRC1 SRC1 sg13_lv_pmos w=36u l=0.5u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u
xm1n OUTP X1N SRC1 SRC1 sg13_lv_pmos w=36u l=0.5u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u
xm2p OUTN X2P SRC2 SRC2 sg13_lv_pmos w=36u l=0.5u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u
xm2n OUTP X2N SRC2 SRC2 sg13_lv_pmos w=36u l=0.5u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u

* TAIL STEERING
xs1b S1ON S1OFF VDDA VSSA loop_core_inv
xs2b S2ON S2OFF VDDA VSSA loop_core_inv
xst1 SRC1 S1OFF TAIL VDDA sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xst2 SRC2 S2OFF TAIL VDDA sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* LOADS
* 45 kOhm gives gm*R = 8 near code 13. While the tail is off the loads are opened and the outputs held
* at VCM, so the virtual grounds stay near VCM. Outputs pulled to VSSA instead would drag them to 0.1 V,
* where the off switches leak away the filter state at fast_hot.
xrp OUTP LOADP VSSA rppd w=0.5u l=21.55u b=3
xrn OUTN LOADN VSSA rppd w=0.5u l=21.55u b=3
xlp LOADP TAILON VSSA VSSA sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 300 Ohm, under 1% of the load
xln LOADN TAILON VSSA VSSA sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 300 Ohm, under 1% of the load
xcp OUTP TAILOFF VCM VSSA sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcn OUTN TAILOFF VCM VSSA sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Each output sinks a fixed 2 uA beside its load. The gain is still gm*R, but the output common mode
* drops by about 90 mV, which keeps the pair's drains clear of its sources at the top codes. Without it
* the gain at fast_hot peaked at code 28 and fell towards code 31. The sinks return to VSSA rather than
* to the switched load ends, whose 0.5 V swing at enable coupled into the mirror gates, so they draw
* their 4 uA from VCM through the output clamps while the amplifier is off.
xbp OUTP NG VSSA VSSA sg13_lv_nmos w=16u l=2u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u
xbn OUTN NG VSSA VSSA sg13_lv_nmos w=16u l=2u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u

* TAIL
* The diode's drain sits at VCM plus the source-gate voltage of a replica input device at the pair's
* current density, behind a replica of the steering switch, so diode and tail share their drain voltage
* at every supply. At slow_cold the tail keeps only about 0.13 V and is close to triode, where a plain
* diode would let a 60 mV supply step move the tail current by tens of percent.
xtail TAIL PB VDDA VDDA sg13_lv_pmos w=54u l=0.5u ng=8 as=12.285p ad=10.26p ps=71.14u pd=57.04u
xdiode REP PB VDDA VDDA sg13_lv_pmos w=13.5u l=0.5u ng=2 as=4.59p ad=2.565p ps=28.36u pd=14.26u
xrsw REP VSSA REPS VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrep PB VCM REPS REPS sg13_lv_pmos w=18u l=0.5u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u

* POWER GATE
* The tail turns off about 1 ns after AMP_EN falls, so the hold and integrator switches open first.
* ENB rises slowly through a weak PMOS into the high threshold of the next stage (char/skew.sp).
* Turn-on is not delayed. While off, the PMOS mirror gates are tied to VDDA and the NMOS mirror keeps
* running into VDDA through an NMOS, which holds its drain near the level it has when on. A mirror cut
* off instead kicked its gates at every enable and took 300 ns to recover.
xen1 AMP_EN ENB VDDA VSSA loop_core_inv wn=1u wp=0.3u lp=2u
xen2 ENB TAILON VDDA VSSA loop_core_inv wn=0.3u wp=1.2u
xen5 TAILON TAILOFF VDDA VSSA loop_core_inv
xsw PB TAILON CASD VSSA sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdump VDDA TAILOFF CASD VSSA sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xoff PB TAILON VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* TRIM MIRROR
* Cascoded NMOS mirror from IBIAS: 8 units in the reference, 24 fixed and 1, 2, 4, 8 and 16 switched at
* the outputs, with the 1:4 PMOS mirror above. Tail = IBIAS*(24 + code)/2. Every unit is a 1 um finger,
* and each group is one instance, so it draws mismatch from its whole area. The output cascode is sized
* for the reference's density at code 12, which holds SUM within 15 mV of the reference's drain.
xnref NG NG VSSA VSSA sg13_lv_nmos w=8u l=2u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
xcref IBIAS IBIAS NG VSSA sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xnfix SUM NG VSSA VSSA sg13_lv_nmos w=24u l=2u ng=24 as=4.86p ad=4.56p ps=35.72u pd=33.12u
xn0 D0 NG VSSA VSSA sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn1 D1 NG VSSA VSSA sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xn2 D2 NG VSSA VSSA sg13_lv_nmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xn3 D3 NG VSSA VSSA sg13_lv_nmos w=8u l=2u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
xn4 D4 NG VSSA VSSA sg13_lv_nmos w=16u l=2u ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u
xcas CASD IBIAS SUM VSSA sg13_lv_nmos w=36u l=0.5u ng=9 as=7.44p ad=7.44p ps=43.72u pd=43.72u

* Trim switches
xt0 T0 G0 VDDA VSSA loop_core_buf
xt1 T1 G1 VDDA VSSA loop_core_buf
xt2 T2 G2 VDDA VSSA loop_core_buf
xt3 T3 G3 VDDA VSSA loop_core_buf
xt4 T4 G4 VDDA VSSA loop_core_buf
xs0 SUM G0 D0 VSSA sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs1 SUM G1 D1 VSSA sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2 SUM G2 D2 VSSA sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs3 SUM G3 D3 VSSA sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs4 SUM G4 D4 VSSA sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* FIRST INTEGRATOR
* Cs1 is 400 fF for its kT/C share. Each Ci gives p = 0.9 at A = 8 with the parasitics of the virtual
* ground as measured in the loop filter bench. Bottom plates (MINUS) face the quiet or low-impedance side.
xcs1p CS1P VCM cap_cmim w={side_cs1} l={side_cs1}
xcs1n CS1N VCM cap_cmim w={side_cs1} l={side_cs1}
xci1p X1P O1P cap_cmim w={side_ci1} l={side_ci1}
xci1n X1N O1N cap_cmim w={side_ci1} l={side_ci1}

* CALIBRATION CAPS
* On X1 for the whole search, so that the step's share k is a MIM ratio and the kT/C frozen on X1 when
* Cs1 leaves the top plates is about 40 uV
xccp CCP VCM cap_cmim w={side_ccal} l={side_ccal}
xccn CCN VCM cap_cmim w={side_ccal} l={side_ccal}

* SECOND INTEGRATOR
* Cs2a is split in two halves dumped with opposite plate orientation (CS2A straight, CS2T/CS2D flipped
* and crossed at the switches), so the output common mode pushes X2 up and down equally.
* Cs2a/Cs2b = 1/b1, so that one second-pair weight g meets both g*b2b = p and g*b1*b2a = p.
xcs2ap CS2AP VCM cap_cmim w={side_cs2a} l={side_cs2a}
xcs2an CS2AN VCM cap_cmim w={side_cs2a} l={side_cs2a}
xcs2dp CS2DP CS2TP cap_cmim w={side_cs2a} l={side_cs2a}
xcs2dn CS2DN CS2TN cap_cmim w={side_cs2a} l={side_cs2a}
xcs2bp CS2BP VCM cap_cmim w={side_cs2b} l={side_cs2b}
xcs2bn CS2BN VCM cap_cmim w={side_cs2b} l={side_cs2b}
xci2p X2P O2P cap_cmim w={side_ci2} l={side_ci2}
xci2n X2N O2N cap_cmim w={side_ci2} l={side_ci2}

* HOLD AND TARGET
* Straight caps FP-HP and flipped caps HQ-VCM, one of each a side. HQP tracks OUTN and is flipped onto FP,
* which keeps the common mode of FP and FN at VCM. The target step is 1 V on Ctgt against
* A*k*beta*delta on one straight cap, null at A = 8.19 (8 V/V, half a trim step and the compression at delta)
* with k = 0.90 once Ccal is on X1.
* Ctgt is drawn 1 fF short of the 27 fF that the null needs, because the routes of FP and TP run
* together to it and add about 1 fF in the layout.
xchp FP HP cap_cmim w={side_chold} l={side_chold}
xchn FN HN cap_cmim w={side_chold} l={side_chold}
xcqp HQP VCM cap_cmim w={side_chold} l={side_chold}
xcqn HQN VCM cap_cmim w={side_chold} l={side_chold}
xctp FP TP cap_cmim w={side_ctgt} l={side_ctgt}
xctn FN TN cap_cmim w={side_ctgt} l={side_ctgt}

* A calibration decision sees the hold switch's noise at HP as kT over Cha in series with the rest of
* FP, about 70 fF, which alone came to 0.5% of gain at 3 sigma. 500 fF on each HP cuts that by 60%.
* HP goes to VCM at the flip, so these caps take no part in f.
xclp HP VSSA cap_cmim w={side_cload} l={side_cload}
xcln HN VSSA cap_cmim w={side_cload} l={side_cload}
.ends loop_core

.subckt loop_core_inv A Y VDDA VSSA wn=0.3u wp=0.6u l=0.13u lp=0.13u
xn Y A VSSA VSSA sg13_lv_nmos w={wn} l={l} as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)}
xp Y A VDDA VDDA sg13_lv_pmos w={wp} l={lp} as={wp*0.3u} ad={wp*0.3u} ps={2*(wp+0.3u)} pd={2*(wp+0.3u)}
.ends loop_core_inv

.subckt loop_core_buf A Y VDDA VSSA
xi1 A AB VDDA VSSA loop_core_inv
xi2 AB Y VDDA VSSA loop_core_inv
.ends loop_core_buf
