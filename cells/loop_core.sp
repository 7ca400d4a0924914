.subckt loop_core VDDA VSSA IBIAS AMP_EN T4 T3 T2 T1 T0 VCM S1ON S2ON OUTP OUTN
+ X1P X1N O1P O1N X2P X2N O2P O2N CS1P CS1N CS2AP CS2AN CS2TP CS2TN CS2DP CS2DN
+ CS2BP CS2BN HP HN HQP HQN TP TN FP FN CCP CCN

* Square cap_cmim side in um for a capacitance in fF (1.5 fF/um2 and 40 aF/um of edge)
.param cs1=400 ci1=377 cs2a=153 cs2b=242 ci2=540 chold=250 ctgt=27.5 ccal=2000
.func side(c) {(sqrt(0.0256 + 6*c) - 0.16)/3*1u}

* INPUT PAIRS
* One pair for each integrator on shared loads, with the tail steered between them. Each pair's gate
* capacitance then stays on its own virtual ground and keeps its charge between phases.
* PMOS in its own well with the body on its source: gm/gds near 100 keeps A = gm*R nearly proportional
* to the tail current, which an NMOS pair (gm/gds near 25) could not.
* gm/ID 22 at 8 uA a side (0.22 uA/um at L 0.5u)
xm1a OUTN X1P SRC1 SRC1 sg13_lv_pmos w=18u l=0.5u as=5.4p ad=5.4p ps=36.6u pd=36.6u
xm1b OUTN X1P SRC1 SRC1 sg13_lv_pmos w=18u l=0.5u as=5.4p ad=5.4p ps=36.6u pd=36.6u
xm1c OUTP X1N SRC1 SRC1 sg13_lv_pmos w=18u l=0.5u as=5.4p ad=5.4p ps=36.6u pd=36.6u
xm1d OUTP X1N SRC1 SRC1 sg13_lv_pmos w=18u l=0.5u as=5.4p ad=5.4p ps=36.6u pd=36.6u
xm2a OUTN X2P SRC2 SRC2 sg13_lv_pmos w=18u l=0.5u as=5.4p ad=5.4p ps=36.6u pd=36.6u
xm2b OUTN X2P SRC2 SRC2 sg13_lv_pmos w=18u l=0.5u as=5.4p ad=5.4p ps=36.6u pd=36.6u
xm2c OUTP X2N SRC2 SRC2 sg13_lv_pmos w=18u l=0.5u as=5.4p ad=5.4p ps=36.6u pd=36.6u
xm2d OUTP X2N SRC2 SRC2 sg13_lv_pmos w=18u l=0.5u as=5.4p ad=5.4p ps=36.6u pd=36.6u

* TAIL STEERING
xs1b S1ON S1OFF VDDA VSSA loop_core_inv
xs2b S2ON S2OFF VDDA VSSA loop_core_inv
xst1 SRC1 S1OFF TAIL VDDA sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xst2 SRC2 S2OFF TAIL VDDA sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* LOADS
* 45 kOhm gives gm*R = 8 at code 12. While the tail is off the loads are opened and the outputs held
* at VCM, so the virtual grounds stay near VCM. Outputs pulled to VSSA instead would drag them to 0.1 V,
* where the off switches leak away the filter state at fast_hot.
xrp OUTP LOADP VSSA rppd w=0.5u l=21.55u b=3
xrn OUTN LOADN VSSA rppd w=0.5u l=21.55u b=3
xlp LOADP TAILON VSSA VSSA sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ 300 Ohm, under 1% of the load
xln LOADN TAILON VSSA VSSA sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u  $ 300 Ohm, under 1% of the load
xcp OUTP TAILOFF VCM VSSA sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xcn OUTN TAILOFF VCM VSSA sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
cw_outp OUTP VSSA 8f  $ drain, load and switch route, 40 um of metal2
cw_outn OUTN VSSA 8f  $ drain, load and switch route, 40 um of metal2

* TAIL
* Four units of 4 uA from a two-unit diode, gm/ID 20 at L 0.5u
xtl0 TAIL PB VDDA VDDA sg13_lv_pmos w=13.5u l=0.5u as=4.05p ad=4.05p ps=27.6u pd=27.6u
xtl1 TAIL PB VDDA VDDA sg13_lv_pmos w=13.5u l=0.5u as=4.05p ad=4.05p ps=27.6u pd=27.6u
xtl2 TAIL PB VDDA VDDA sg13_lv_pmos w=13.5u l=0.5u as=4.05p ad=4.05p ps=27.6u pd=27.6u
xtl3 TAIL PB VDDA VDDA sg13_lv_pmos w=13.5u l=0.5u as=4.05p ad=4.05p ps=27.6u pd=27.6u
xpd0 PB PB VDDA VDDA sg13_lv_pmos w=13.5u l=0.5u as=4.05p ad=4.05p ps=27.6u pd=27.6u
xpd1 PB PB VDDA VDDA sg13_lv_pmos w=13.5u l=0.5u as=4.05p ad=4.05p ps=27.6u pd=27.6u
cw_tail TAIL VSSA 5f  $ route from the tail to the steering switches

* POWER GATE
* The tail turns off about 1 ns after AMP_EN falls, so the hold and integrator switches open first.
* ENB rises slowly through a weak PMOS into the high threshold of the next stage (char/skew.sp).
* Turn-on is not delayed.
xen1 AMP_EN ENB VDDA VSSA loop_core_inv wn=1u wp=0.3u lp=2u
xen2 ENB TAILON VDDA VSSA loop_core_inv wn=0.3u wp=1.2u
xsw PB TAILON MIRROR VSSA sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xoff PB TAILON VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u  $ holds the tail off
xen5 TAILON TAILOFF VDDA VSSA loop_core_inv

* TRIM MIRROR
* Unit W 1u L 2u carries IBIAS/7 at gm/ID 24. With the 1:2 PMOS mirror the tail is IBIAS*(35 + code)/3.5,
* plus about 25% from the output units' higher drain voltage.
* Reference and trim units are separate instances.
xref0 IBIAS IBIAS VSSA VSSA sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xref1 IBIAS IBIAS VSSA VSSA sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xref2 IBIAS IBIAS VSSA VSSA sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xref3 IBIAS IBIAS VSSA VSSA sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xref4 IBIAS IBIAS VSSA VSSA sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xref5 IBIAS IBIAS VSSA VSSA sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xref6 IBIAS IBIAS VSSA VSSA sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
cw_ibias IBIAS VSSA 20f  $ bias route from the macro pin

* Fixed 35 units as seven groups of five, each group one mismatch draw
xfix0 MIRROR IBIAS VSSA VSSA sg13_lv_nmos w=1u l=2u m=5 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xfix1 MIRROR IBIAS VSSA VSSA sg13_lv_nmos w=1u l=2u m=5 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xfix2 MIRROR IBIAS VSSA VSSA sg13_lv_nmos w=1u l=2u m=5 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xfix3 MIRROR IBIAS VSSA VSSA sg13_lv_nmos w=1u l=2u m=5 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xfix4 MIRROR IBIAS VSSA VSSA sg13_lv_nmos w=1u l=2u m=5 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xfix5 MIRROR IBIAS VSSA VSSA sg13_lv_nmos w=1u l=2u m=5 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xfix6 MIRROR IBIAS VSSA VSSA sg13_lv_nmos w=1u l=2u m=5 as=0.3p ad=0.3p ps=2.6u pd=2.6u

xb0u0 D0 IBIAS VSSA VSSA sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u

xb1u0 D1 IBIAS VSSA VSSA sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xb1u1 D1 IBIAS VSSA VSSA sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u

xb2u0 D2 IBIAS VSSA VSSA sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xb2u1 D2 IBIAS VSSA VSSA sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xb2u2 D2 IBIAS VSSA VSSA sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xb2u3 D2 IBIAS VSSA VSSA sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u

xb3u0 D3 IBIAS VSSA VSSA sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xb3u1 D3 IBIAS VSSA VSSA sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xb3u2 D3 IBIAS VSSA VSSA sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xb3u3 D3 IBIAS VSSA VSSA sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xb3u4 D3 IBIAS VSSA VSSA sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xb3u5 D3 IBIAS VSSA VSSA sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xb3u6 D3 IBIAS VSSA VSSA sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xb3u7 D3 IBIAS VSSA VSSA sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u

xb4u0 D4 IBIAS VSSA VSSA sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xb4u1 D4 IBIAS VSSA VSSA sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xb4u2 D4 IBIAS VSSA VSSA sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xb4u3 D4 IBIAS VSSA VSSA sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xb4u4 D4 IBIAS VSSA VSSA sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xb4u5 D4 IBIAS VSSA VSSA sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xb4u6 D4 IBIAS VSSA VSSA sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xb4u7 D4 IBIAS VSSA VSSA sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xb4u8 D4 IBIAS VSSA VSSA sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xb4u9 D4 IBIAS VSSA VSSA sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xb4u10 D4 IBIAS VSSA VSSA sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xb4u11 D4 IBIAS VSSA VSSA sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xb4u12 D4 IBIAS VSSA VSSA sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xb4u13 D4 IBIAS VSSA VSSA sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xb4u14 D4 IBIAS VSSA VSSA sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xb4u15 D4 IBIAS VSSA VSSA sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* Trim switches
xt0 T0 G0 VDDA VSSA loop_core_buf
xt1 T1 G1 VDDA VSSA loop_core_buf
xt2 T2 G2 VDDA VSSA loop_core_buf
xt3 T3 G3 VDDA VSSA loop_core_buf
xt4 T4 G4 VDDA VSSA loop_core_buf
xs0 MIRROR G0 D0 VSSA sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xs1 MIRROR G1 D1 VSSA sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xs2 MIRROR G2 D2 VSSA sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xs3 MIRROR G3 D3 VSSA sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xs4 MIRROR G4 D4 VSSA sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* FIRST INTEGRATOR
* Cs1 is 400 fF for its kT/C share. Each Ci gives p = 0.9 at A = 8 with the parasitics of the virtual
* ground as measured in the loop filter bench. Bottom plates (MINUS) face the quiet or low-impedance side.
xcs1p CS1P VCM cap_cmim w={side(cs1)} l={side(cs1)}
xcs1n CS1N VCM cap_cmim w={side(cs1)} l={side(cs1)}
xci1p X1P O1P cap_cmim w={side(ci1)} l={side(ci1)}
xci1n X1N O1N cap_cmim w={side(ci1)} l={side(ci1)}

* CALIBRATION CAPS
* On X1 for the whole search, so that the step's share k is a MIM ratio and the kT/C frozen on X1 when
* Cs1 leaves the top plates is about 40 uV
xccp CCP VCM cap_cmim w={side(ccal)} l={side(ccal)}
xccn CCN VCM cap_cmim w={side(ccal)} l={side(ccal)}

* SECOND INTEGRATOR
* Cs2a is split in two halves dumped with opposite plate orientation (CS2A straight, CS2T/CS2D flipped
* and crossed at the switches), so the output common mode pushes X2 up and down equally.
* Cs2a/Cs2b = 1/b1, so that one second-pair weight g meets both g*b2b = p and g*b1*b2a = p.
xcs2ap CS2AP VCM cap_cmim w={side(cs2a)} l={side(cs2a)}
xcs2an CS2AN VCM cap_cmim w={side(cs2a)} l={side(cs2a)}
xcs2dp CS2DP CS2TP cap_cmim w={side(cs2a)} l={side(cs2a)}
xcs2dn CS2DN CS2TN cap_cmim w={side(cs2a)} l={side(cs2a)}
xcs2bp CS2BP VCM cap_cmim w={side(cs2b)} l={side(cs2b)}
xcs2bn CS2BN VCM cap_cmim w={side(cs2b)} l={side(cs2b)}
xci2p X2P O2P cap_cmim w={side(ci2)} l={side(ci2)}
xci2n X2N O2N cap_cmim w={side(ci2)} l={side(ci2)}

* HOLD AND TARGET
* Straight caps FP-HP and flipped caps HQ-VCM, one of each a side. HQP tracks OUTN and is flipped onto FP,
* which keeps the common mode of FP and FN at VCM. The target step is 1 V on Ctgt against
* A*k*beta*delta on one straight cap, null at A = 8.19 (8 V/V, half a trim step and the compression at delta)
* with k = 0.90 once Ccal is on X1.
xchp FP HP cap_cmim w={side(chold)} l={side(chold)}
xchn FN HN cap_cmim w={side(chold)} l={side(chold)}
xcqp HQP VCM cap_cmim w={side(chold)} l={side(chold)}
xcqn HQN VCM cap_cmim w={side(chold)} l={side(chold)}
xctp FP TP cap_cmim w={side(ctgt)} l={side(ctgt)}
xctn FN TN cap_cmim w={side(ctgt)} l={side(ctgt)}

* PLATE AND ROUTE LOADS
cw_x1p X1P VSSA 4f  $ virtual-ground route inside the core, 20 um
cw_x1n X1N VSSA 4f  $ virtual-ground route inside the core, 20 um
cw_x2p X2P VSSA 4f  $ virtual-ground route inside the core, 20 um
cw_x2n X2N VSSA 4f  $ virtual-ground route inside the core, 20 um
cw_o1p O1P VSSA 8f  $ Ci1 bottom plate, 2% of its capacitance
cw_o1n O1N VSSA 8f  $ Ci1 bottom plate, 2% of its capacitance
cw_o2p O2P VSSA 11f  $ Ci2 bottom plate, 2% of its capacitance
cw_o2n O2N VSSA 11f  $ Ci2 bottom plate, 2% of its capacitance
cw_cs2tp CS2TP VSSA 3f  $ Cs2a half bottom plate, 2% of its capacitance
cw_cs2tn CS2TN VSSA 3f  $ Cs2a half bottom plate, 2% of its capacitance
cw_hp HP VSSA 5f  $ hold-cap bottom plate, 2% of its capacitance
cw_hn HN VSSA 5f  $ hold-cap bottom plate, 2% of its capacitance
cw_hqp HQP VSSA 5f  $ flipped hold cap, plate route
cw_hqn HQN VSSA 5f  $ flipped hold cap, plate route
cw_fp FP VSSA 15f  $ route to the comparator's second pair, 70 um
cw_fn FN VSSA 15f  $ route to the comparator's second pair, 70 um
.ends loop_core

.subckt loop_core_inv A Y VDDA VSSA wn=0.3u wp=0.6u l=0.13u lp=0.13u
xn Y A VSSA VSSA sg13_lv_nmos w={wn} l={l} as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)}
xp Y A VDDA VDDA sg13_lv_pmos w={wp} l={lp} as={wp*0.3u} ad={wp*0.3u} ps={2*(wp+0.3u)} pd={2*(wp+0.3u)}
.ends loop_core_inv

.subckt loop_core_buf A Y VDDA VSSA
xi1 A AB VDDA VSSA loop_core_inv
xi2 AB Y VDDA VSSA loop_core_inv
.ends loop_core_buf
