.subckt loop_switches VDDA VSSA VCM VREFP VREFN TOPP TOPN FP FN SEL1 SEL2 DUMP1 DUMP2 CAL_OPEN
+ VG_RST HOLD_CON HOLD_TRK HOLD_JOIN TGT_STEP TGT_NEG S1ON S2ON OUTP OUTN X1P X1N O1P O1N
+ X2P X2N O2P O2N CS1P CS1N CS2AP CS2AN CS2TP CS2TN CS2DP CS2DN CS2BP CS2BN HP HN TP TN

* LINE DRIVERS
* Lines whose switch groups swap on one clock edge close them about 2 ns after they rise and open them
* within a gate delay of their fall, so the groups never overlap. S1ON and S2ON also steer the tail in
* loop_core.
xsel1 SEL1 VSSA S1ON VDDA VSSA loop_switches_make
xsel2 SEL2 VSSA S2ON VDDA VSSA loop_switches_make
xdump1 DUMP1 D1ON D1OFF VDDA VSSA loop_switches_pair
xdump2 DUMP2 D2ON D2OFF VDDA VSSA loop_switches_pair
xcon HOLD_CON VSSA HCON VDDA VSSA loop_switches_make
xjoin HOLD_JOIN VSSA HJON VDDA VSSA loop_switches_make
xstep TGT_STEP STON STOFF VDDA VSSA loop_switches_pair
xcal CAL_OPEN CALB VDDA VSSA loop_switches_inv
xrst VG_RST RSTB VDDA VSSA loop_switches_inv
xrst2 RSTB RSTON VDDA VSSA loop_switches_inv
xtrk HOLD_TRK TRKB VDDA VSSA loop_switches_inv
xtrk2 TRKB TRKON VDDA VSSA loop_switches_inv
xneg TGT_NEG NEGB VDDA VSSA loop_switches_inv
xneg2 NEGB NEG VDDA VSSA loop_switches_inv

* Target decode: FP side to VREFN and FN side to VREFP for a downward step
xstb STON STONB VDDA VSSA loop_switches_inv
xtpd STONB NEG TPDN VDDA VSSA loop_switches_nor
xtpu STON NEG TPUPB VDDA VSSA loop_switches_nand
xtnd STONB NEGB TNDN VDDA VSSA loop_switches_nor
xtnu STON NEGB TNUPB VDDA VSSA loop_switches_nand

* INTEGRATING CAPS
* Each integrator has its own input pair, so its Ci stays on the outputs in every phase and leaves
* them only for calibration. A floating Ci would let the virtual ground follow the idle pair's
* source below VSSA. The Ci on X1P or X2P closes on OUTN, the drain of the device that it drives.
xo1p O1P CALB OUTN VSSA sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xo1n O1N CALB OUTP VSSA sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xo2p O2P CALB OUTN VSSA sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xo2n O2N CALB OUTP VSSA sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* RESIDUE SAMPLING CAPS
* Plain NMOS switches at the 0.5 V nodes, where a PMOS gives no help at 1.08 V. W 2u keeps Ron near
* 20 kOhm at slow_cold, so a 400 fF plate settles in a few ns.
xs1tp CS1P D1OFF TOPP VSSA sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xs1tn CS1N D1OFF TOPN VSSA sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xs1xp CS1P D1ON X1P VSSA sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xs1xn CS1N D1ON X1N VSSA sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xsbtp CS2BP D2OFF TOPP VSSA sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xsbtn CS2BN D2OFF TOPN VSSA sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xsbxp CS2BP D2ON X2P VSSA sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xsbxn CS2BN D2ON X2N VSSA sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* FIRST-STAGE OUTPUT SAMPLING CAPS
* The straight half tracks OUTP and dumps that plate into X2P. The flipped half tracks OUTN
* and dumps its VCM plate into X2P, which gives the same sign with the opposite common-mode pull.
xsaop CS2AP S1ON OUTP VSSA sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xsaon CS2AN S1ON OUTN VSSA sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xsaxp CS2AP D2ON X2P VSSA sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xsaxn CS2AN D2ON X2N VSSA sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xstop CS2TP S1ON OUTN VSSA sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xston CS2TN S1ON OUTP VSSA sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xstcp CS2TP D2ON VCM VSSA sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xstcn CS2TN D2ON VCM VSSA sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xsdcp CS2DP D2OFF VCM VSSA sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xsdcn CS2DN D2OFF VCM VSSA sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xsdxp CS2DP D2ON X2P VSSA sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xsdxn CS2DN D2ON X2N VSSA sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* VIRTUAL-GROUND RESET
xr1p X1P RSTON VCM VSSA sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xr1n X1N RSTON VCM VSSA sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xr2p X2P RSTON VCM VSSA sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xr2n X2N RSTON VCM VSSA sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* HOLD
* W 1u settles 250 fF well inside half a cycle at slow_cold. HP follows OUTP, so after the join
* FP - FN = -(OUTP - OUTN) as sampled, positive for positive r.
xhcp HP HCON OUTP VSSA sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xhcn HN HCON OUTN VSSA sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xhj HP HJON HN VSSA sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xhtp FP TRKON VCM VSSA sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xhtn FN TRKON VCM VSSA sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* TARGET STEP
xtcp TP STOFF VCM VSSA sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtcn TN STOFF VCM VSSA sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtlp TP TPDN VREFN VSSA sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtln TN TNDN VREFN VSSA sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xthp TP TPUPB VREFP VDDA sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xthn TN TNUPB VREFP VDDA sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
.ends loop_switches

.subckt loop_switches_inv A Y VDDA VSSA wn=0.3u wp=0.6u l=0.13u
xn Y A VSSA VSSA sg13_lv_nmos w={wn} l={l} as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)}
xp Y A VDDA VDDA sg13_lv_pmos w={wp} l={l} as={wp*0.3u} ad={wp*0.3u} ps={2*(wp+0.3u)} pd={2*(wp+0.3u)}
.ends loop_switches_inv

.subckt loop_switches_nand A B Y VDDA VSSA
xna Y A MID VSSA sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xnb MID B VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xpa Y A VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xpb Y B VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
.ends loop_switches_nand

.subckt loop_switches_nor A B Y VDDA VSSA
xna Y A VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xnb Y B VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xpa MID A VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u
xpb Y B MID VDDA sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u
.ends loop_switches_nor

* Delayed close, fast open, with an inhibit input. Each L 2u stage adds 0.7 to 1.6 ns (delay table).
.subckt loop_switches_make IN INH ON VDDA VSSA
xi0 IN A VDDA VSSA loop_switches_inv
xd1 A D1 VDDA VSSA loop_switches_inv wn=0.15u wp=0.3u l=2u
xd2 D1 D2 VDDA VSSA loop_switches_inv wn=0.15u wp=0.3u l=2u
xna ON A VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xnb ON D2 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xnc ON INH VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xpa M1 A VDDA VDDA sg13_lv_pmos w=1.8u l=0.13u as=0.54p ad=0.54p ps=4.2u pd=4.2u
xpb M2 D2 M1 VDDA sg13_lv_pmos w=1.8u l=0.13u as=0.54p ad=0.54p ps=4.2u pd=4.2u
xpc ON INH M2 VDDA sg13_lv_pmos w=1.8u l=0.13u as=0.54p ad=0.54p ps=4.2u pd=4.2u
.ends loop_switches_make

* Two non-overlapping outputs, each with a delayed close
.subckt loop_switches_pair IN ON OFF VDDA VSSA
xi0 IN A VDDA VSSA loop_switches_inv
xi1 A B VDDA VSSA loop_switches_inv
xd1 A D1 VDDA VSSA loop_switches_inv wn=0.15u wp=0.3u l=2u
xd2 D1 D2 VDDA VSSA loop_switches_inv wn=0.15u wp=0.3u l=2u
xon A D2 ON VDDA VSSA loop_switches_nor
xoff B D1 OFF VDDA VSSA loop_switches_nor
.ends loop_switches_pair
