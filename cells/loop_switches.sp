.subckt loop_switches VDDA VSSA VCM VREFP VREFN TOPP TOPN FP FN AMP_EN SEL1 SEL2 DUMP1 DUMP2 CAL_OPEN
+ VG_RST HOLD_CON HOLD_TRK CAL_TIE TGT_STEP TGT_NEG S1ON S2ON OUTP OUTN X1P X1N O1P O1N
+ X2P X2N O2P O2N CS1P CS1N CS2AP CS2AN CS2TP CS2TN CS2DP CS2DN CS2BP CS2BN HP HN HQP HQN TP TN CCP CCN

* LINE DRIVERS
* Every switch gate rises through a weak long-channel PMOS and falls through a strong NMOS, so a group
* closes 0.5 to 1 ns after its last enabling input and opens within 0.15 ns of the first disabling one.
* The NMOS switches sit near VCM and stay off until their gate passes about 0.9 V. S1ON and S2ON also
* steer the tail in loop_core.
xtie CAL_TIE TIEB VDDA VSSA loop_switches_inv
xamp AMP_EN AMPB VDDA VSSA loop_switches_inv
xvg VG_RST VGB VDDA VSSA loop_switches_inv
xcal CAL_OPEN CALB VDDA VSSA loop_switches_inv
xcal2 CALB CALON VDDA VSSA loop_switches_inv
xrst VG_RST RSTON VDDA VSSA loop_switches_make lp=1u
xtrk HOLD_TRK TRKON VDDA VSSA loop_switches_make lp=1u
xstep TGT_STEP STOFF VDDA VSSA loop_switches_inv
xstep2 STOFF STON VDDA VSSA loop_switches_inv
xneg TGT_NEG NEGB VDDA VSSA loop_switches_inv
xneg2 NEGB NEG VDDA VSSA loop_switches_inv

* ORDERED GROUPS
* A group that must move after another is derived from that group's gate line as well as from its own,
* so skew between the sequencer's lines can delay it but never reverse the order. In cycle 11 Cs1
* leaves X1 first, then the tail and Cs2a leave the X1 pair and the outputs, and only then do the tail,
* the X2 dump and the hold caps reach them. Cs1 returns to the top plates once the amplifier is off,
* after Cs2b has sampled them. In cycle 12 Cs2 leaves X2 before the tail leaves the X2 pair or the
* amplifier turns off. VG_RST lifts the waits while every node is being reset, and CAL_OPEN lets the
* hold follow the powered amplifier in calibration.

* Cs1, both groups closed while CAL_TIE is high
xd1inv DUMP1 DUMP1B VDDA VSSA loop_switches_inv
xd1on DUMP1B TIEB D1ON VDDA VSSA loop_switches_nand lp=1u
xd1off TIEB DUMP1 AMP_EN D1OFF VDDA VSSA loop_switches_oai lp=1u

* X1 tail and Cs2a tracking
* S1ON falls about 3 ns after D1ON, so Cs2a samples the outputs after the Cs1 switches' charge has
* settled through the integrator. At 0.3 ns the samples of u2 moved by about 1%.
xs1or SEL1 D1ON S1NOR VDDA VSSA loop_switches_nor lp=2u
xs1on S1NOR S1ON VDDA VSSA loop_switches_skew lp=1u
xs1inv S1ON S1B VDDA VSSA loop_switches_inv

* Cs2 dump
* Cs2t's VCM plate and Cs2b leave VCM and the top plates only after S1ON has fallen, so both halves of
* Cs2a sample the outputs at the same instant.
xd2off DUMP2 S1B D2OFF VDDA VSSA loop_switches_nand lp=0.5u
xd2and DUMP2 AMP_EN S1B D2NAND VDDA VSSA loop_switches_nand3
xd2on D2NAND D2ON VDDA VSSA loop_switches_skew lp=0.5u

* X2 tail
xs2free S1ON VGB S2FREE VDDA VSSA loop_switches_nand lp=0.13u
xs2aoi SEL2 S2FREE D2ON S2AOI VDDA VSSA loop_switches_aoi
xs2on S2AOI S2ON VDDA VSSA loop_switches_skew lp=1u

* Hold tracking
xhfree S1ON VGB CALB HFREE VDDA VSSA loop_switches_nand3
xhand HOLD_CON HFREE HNAND VDDA VSSA loop_switches_nand lp=0.13u
xhcon HNAND HCON VDDA VSSA loop_switches_skew lp=1u

* The flip closes about 2 ns after both HOLD_CON and HOLD_TRK are low, whichever falls last, and
* opens within 0.1 ns of either rising, so it never overlaps the tracking groups.
xflip HOLD_CON HOLD_TRK FLIP VDDA VSSA loop_switches_nor lp=1u

* INTEGRATING CAPS
* Each integrator has its own input pair, so its Ci stays on the outputs in every phase and leaves
* them only for calibration. A floating Ci would let the virtual ground follow the idle pair's
* source below VSSA. The Ci on X1P or X2P closes on OUTN, the drain of the device that it drives.
xo1p O1P CALB OUTN VSSA sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xo1n O1N CALB OUTP VSSA sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xo2p O2P CALB OUTN VSSA sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xo2n O2N CALB OUTP VSSA sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* RESIDUE SAMPLING CAPS
* Plain NMOS switches at the 0.5 V nodes, where a PMOS gives no help at 1.08 V. In calibration both Cs1
* switches and the Ccal switch join X1 and its 2.7 pF to the top plates, and at slow_cold 2 um and 1 um
* switches left that step 5% short half a cycle later. W 4u settles it to 0.01% in 230 ns.
xs1tp CS1P D1OFF TOPP VSSA sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xs1tn CS1N D1OFF TOPN VSSA sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xs1xp CS1P D1ON X1P VSSA sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xs1xn CS1N D1ON X1N VSSA sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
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

* CALIBRATION CAPS
xccp CCP CALON X1P VSSA sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xccn CCN CALON X1N VSSA sg13_lv_nmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* VIRTUAL-GROUND RESET
xr1p X1P RSTON VCM VSSA sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xr1n X1N RSTON VCM VSSA sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xr2p X2P RSTON VCM VSSA sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xr2n X2N RSTON VCM VSSA sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* HOLD
* W 1u settles 250 fF well inside half a cycle at slow_cold. HP follows OUTP and HQP follows OUTN, so
* after the flip FP - FN = -(OUTP - OUTN) as sampled, positive for positive r, at the VCM common mode.
xhcp HP HCON OUTP VSSA sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xhcn HN HCON OUTN VSSA sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xhqp HQP HCON OUTN VSSA sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xhqn HQN HCON OUTP VSSA sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xhtp FP TRKON VCM VSSA sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xhtn FN TRKON VCM VSSA sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xfrp HP FLIP VCM VSSA sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xfrn HN FLIP VCM VSSA sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xfqp HQP FLIP FP VSSA sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xfqn HQN FLIP FN VSSA sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* TARGET STEP
* Each target plate sits on VCM, or on the reference that a tri-state stage picks: VREFN on the
* FP side and VREFP on the FN side for a downward step. W 1u settles the 18 fF plate in well under 1 ns.
xtcp TP STOFF VCM VSSA sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtcn TN STOFF VCM VSSA sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtpl TPL NEGB VREFN VSSA sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtpls TP STON TPL VSSA sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtph TPH NEGB VREFP VDDA sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtphs TP STOFF TPH VDDA sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtnl TNL NEG VREFN VSSA sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtnls TN STON TNL VSSA sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtnh TNH NEG VREFP VDDA sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtnhs TN STOFF TNH VDDA sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
.ends loop_switches

.subckt loop_switches_inv A Y VDDA VSSA wn=0.3u wp=0.6u l=0.13u
xn Y A VSSA VSSA sg13_lv_nmos w={wn} l={l} as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)}
xp Y A VDDA VDDA sg13_lv_pmos w={wp} l={l} as={wp*0.3u} ad={wp*0.3u} ps={2*(wp+0.3u)} pd={2*(wp+0.3u)}
.ends loop_switches_inv

* Slow rise, fast fall, input threshold 0.45 V. PMOS L 0.5u to 2u gives 0.6 to 2.6 ns to 0.9 V into
* 10 fF and 1.7 to 6.3 ns into 30 fF, against 30 to 60 ps for the fall (char/skew.sp).
.subckt loop_switches_skew A Y VDDA VSSA lp=1u
xn Y A VSSA VSSA sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xp Y A VDDA VDDA sg13_lv_pmos w=0.3u l={lp} as=0.09p ad=0.09p ps=1.2u pd=1.2u
.ends loop_switches_skew

* Delayed close, fast open
.subckt loop_switches_make IN ON VDDA VSSA lp=1u
xi IN B VDDA VSSA loop_switches_inv
xs B ON VDDA VSSA loop_switches_skew lp={lp}
.ends loop_switches_make

* Slow rise, fast fall, like loop_switches_skew with a second input
.subckt loop_switches_nand A B Y VDDA VSSA lp=1u
xn1 Y A S VSSA sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xn2 S B VSSA VSSA sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xp1 Y A VDDA VDDA sg13_lv_pmos w=0.3u l={lp} as=0.09p ad=0.09p ps=1.2u pd=1.2u
xp2 Y B VDDA VDDA sg13_lv_pmos w=0.3u l={lp} as=0.09p ad=0.09p ps=1.2u pd=1.2u
.ends loop_switches_nand

.subckt loop_switches_nor A B Y VDDA VSSA lp=1u
xn1 Y A VSSA VSSA sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xn2 Y B VSSA VSSA sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xp1 S A VDDA VDDA sg13_lv_pmos w=0.3u l={lp} as=0.09p ad=0.09p ps=1.2u pd=1.2u
xp2 Y B S VDDA sg13_lv_pmos w=0.3u l={lp} as=0.09p ad=0.09p ps=1.2u pd=1.2u
.ends loop_switches_nor

* Slow rise, fast fall: Y = not(A and (B or C))
.subckt loop_switches_oai A B C Y VDDA VSSA lp=1u
xn1 Y A S VSSA sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xn2 S B VSSA VSSA sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xn3 S C VSSA VSSA sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xp1 Y A VDDA VDDA sg13_lv_pmos w=0.3u l={lp} as=0.09p ad=0.09p ps=1.2u pd=1.2u
xp2 T B VDDA VDDA sg13_lv_pmos w=0.3u l={lp} as=0.09p ad=0.09p ps=1.2u pd=1.2u
xp3 Y C T VDDA sg13_lv_pmos w=0.3u l={lp} as=0.09p ad=0.09p ps=1.2u pd=1.2u
.ends loop_switches_oai

.subckt loop_switches_nand3 A B C Y VDDA VSSA
xn1 Y A S1 VSSA sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xn2 S1 B S2 VSSA sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xn3 S2 C VSSA VSSA sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xp1 Y A VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xp2 Y B VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xp3 Y C VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
.ends loop_switches_nand3

* Y = not((A and B) or C)
.subckt loop_switches_aoi A B C Y VDDA VSSA
xn1 Y A S VSSA sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xn2 S B VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xn3 Y C VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xp1 T A VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u
xp2 T B VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u
xp3 Y C T VDDA sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u
.ends loop_switches_aoi
