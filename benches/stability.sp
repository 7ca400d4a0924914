Loop amplifier loop gain in each integrator at trim codes 0 and 31
.include ../char/models_tt.inc
.include ../cells/loop_core.sp

.param vdd=1.2

* The loop is broken at the bottom plate of the active Ci, which is driven by the test source, and the
* output it leaves carries a replica of the load that Ci in series with its virtual ground presents.
* Virtual grounds are biased through 1 GOhm, whose corner lies far below the band of interest. Through
* 1 TOhm the junction leakage lifted them to 0.72 V and nearly cut the pair off.

.subckt stability_int1 VDDA VCM T4 T3 T2 T1 T0 OUTP OUTN O1P O1N
ibias 0 ibias 1u
ribias ibias 0 10meg
cibias ibias 0 1p
xcore VDDA 0 ibias VDDA T4 T3 T2 T1 T0 VCM VDDA 0 OUTP OUTN X1P X1N O1P O1N X2P X2N OUTN OUTP
+ X1P X1N OUTP OUTN OUTN OUTP VCM VCM VCM VCM HP HN VCM VCM VCM VCM VCM VCM VCM VCM loop_core
rx1p X1P VCM 1G
rx1n X1N VCM 1G
rx2p X2P VCM 1G
rx2n X2N VCM 1G
rhp HP VCM 1G
rhn HN VCM 1G
crp OUTP 0 225f  $ Ci1 in series with Cs1 and the pair's gate
crn OUTN 0 225f  $ Ci1 in series with Cs1 and the pair's gate
.ends stability_int1

.subckt stability_int2 VDDA VCM T4 T3 T2 T1 T0 OUTP OUTN O2P O2N
ibias 0 ibias 1u
ribias ibias 0 10meg
cibias ibias 0 1p
xcore VDDA 0 ibias VDDA T4 T3 T2 T1 T0 VCM 0 VDDA OUTP OUTN X1P X1N OUTN OUTP X2P X2N O2P O2N
+ VCM VCM X2P X2N VCM VCM X2P X2N X2P X2N OUTP OUTN OUTN OUTP VCM VCM VCM VCM VCM VCM loop_core
rx1p X1P VCM 1G
rx1n X1N VCM 1G
rx2p X2P VCM 1G
rx2n X2N VCM 1G
crp OUTP 0 300f  $ Ci2 in series with Cs2a, Cs2b and the pair's gate
crn OUTN 0 300f  $ Ci2 in series with Cs2a, Cs2b and the pair's gate
.ends stability_int2

* SUPPLIES
vdda vdda 0 {vdd}
vcm vcm 0 0.5
vhi hi 0 {vdd}

* TEST DRIVE
* Differential injection on the Ci bottom plates around the output common mode
vtp tp 0 dc 0.38 ac 0.5
vtn tn 0 dc 0.38 ac 0.5 180

* CASES
xa vdda vcm 0 0 0 0 0 oa1 ob1 tp tn stability_int1
xb vdda vcm hi hi hi hi hi oa2 ob2 tp tn stability_int1
xc vdda vcm 0 0 0 0 0 oa3 ob3 tp tn stability_int2
xd vdda vcm hi hi hi hi hi oa4 ob4 tp tn stability_int2

.control
set num_threads=1
ac dec 40 1k 10g
let inj = v(tp) - v(tn)
let loop1 = -(v(ob1) - v(oa1))/inj
let loop2 = -(v(ob2) - v(oa2))/inj
let loop3 = -(v(ob3) - v(oa3))/inj
let loop4 = -(v(ob4) - v(oa4))/inj
let dc_gain1 = mag(loop1[0])
let dc_gain4 = mag(loop4[0])
meas ac f1 when vdb(loop1)=0
meas ac f2 when vdb(loop2)=0
meas ac f3 when vdb(loop3)=0
meas ac f4 when vdb(loop4)=0
let ph1 = 180 + 180/pi*cph(loop1)
let ph2 = 180 + 180/pi*cph(loop2)
let ph3 = 180 + 180/pi*cph(loop3)
let ph4 = 180 + 180/pi*cph(loop4)
meas ac pm1 find ph1 at=f1
meas ac pm2 find ph2 at=f2
meas ac pm3 find ph3 at=f3
meas ac pm4 find ph4 at=f4
echo "loop gain at DC, integrator 1 code 0: $&dc_gain1, integrator 2 code 31: $&dc_gain4"
echo "unity-gain frequencies: $&f1 $&f2 $&f3 $&f4 Hz"
echo "phase_margin_deg = $&pm1"
echo "phase_margin_deg = $&pm2"
echo "phase_margin_deg = $&pm3"
echo "phase_margin_deg = $&pm4"
.endc
.end
