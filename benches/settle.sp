Loop amplifier settling from enable in both integrator phases, tail headroom and the flipped hold
.include ../char/models_tt.inc
.include ../cells/loop_core.sp
.include ../cells/loop_switches.sp

.param vdd=1.2
.param tc=769.23n tr=100p
.param residue=20m
* The floating plates need a DC path for the operating point. 10 TOhm moves them by under 50 uV
* over the run.
.option rshunt=1e13

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vrefp vrefp_src 0 1.0
rrefp vrefp_src vrefp 50
crefp vrefp 0 1n
vrefn vrefn 0 0
vcm vcm_src 0 0.5
rcm vcm_src vcm 50
ccm vcm 0 1n
ibias 0 ibias 1u
ribias ibias 0 10meg
cibias ibias 0 1p

* NOMINAL TRIM CODE 12
vt4 t4 0 0
vt3 t3 0 {vdd}
vt2 t2 0 {vdd}
vt1 t1 0 0
vt0 t0 0 0

* DAC STAND-IN
* 19.6 pF a side, top plates reset to VCM, then a residue of 20 mV with TOPN above TOPP
xdacp topp botp cap_cmim w=114.3u l=114.3u
xdacn topn botn cap_cmim w=114.3u l=114.3u
cw_topp topp 0 100f  $ main comparator pair and top-plate routing
cw_topn topn 0 100f  $ main comparator pair and top-plate routing
xrstp topp top_rst vcm 0 sg13_lv_nmos w=10u l=0.13u as=3p ad=3p ps=20.6u pd=20.6u
xrstn topn top_rst vcm 0 sg13_lv_nmos w=10u l=0.13u as=3p ad=3p ps=20.6u pd=20.6u
vbotp botp_src 0 pwl(0 0.5 {2*tc} 0.5 {2*tc+tr} {0.5-0.52*residue})
vbotn botn_src 0 pwl(0 0.5 {2*tc} 0.5 {2*tc+tr} {0.5+0.52*residue})
rbotp botp_src botp 50
rbotn botn_src botn 50

* COMPARATOR SECOND PAIR
cgfp fp 0 60f
cgfn fn 0 60f

* CONTROL LINES
* Clear cycle 0, residue in cycle 2, integrator 1 in cycle 3, integrator 2 in cycle 4 with the hold released
* on its falling edge, amplifier off and the hold flipped from cycle 5
vcal cal_open 0 0
vstep tgt_step 0 0
vneg tgt_neg 0 0
vamp_en amp_en_src 0 pwl(0 {vdd} {1*tc} {vdd} {1*tc+tr} 0 {3*tc} 0 {3*tc+tr} {vdd} {5*tc} {vdd} {5*tc+tr} 0)
ramp_en amp_en_src amp_en 200
vsel1 sel1_src 0 pwl(0 {vdd} {1*tc} {vdd} {1*tc+tr} 0 {3*tc} 0 {3*tc+tr} {vdd} {4*tc} {vdd} {4*tc+tr} 0)
rsel1 sel1_src sel1 200
vsel2 sel2_src 0 pwl(0 {vdd} {1*tc} {vdd} {1*tc+tr} 0 {4*tc} 0 {4*tc+tr} {vdd} {5*tc} {vdd} {5*tc+tr} 0)
rsel2 sel2_src sel2 200
vdump1 dump1_src 0 pwl(0 0 {3*tc} 0 {3*tc+tr} {vdd} {4*tc} {vdd} {4*tc+tr} 0)
rdump1 dump1_src dump1 200
vdump2 dump2_src 0 pwl(0 0 {4*tc} 0 {4*tc+tr} {vdd} {5*tc} {vdd} {5*tc+tr} 0)
rdump2 dump2_src dump2 200
vvg_rst vg_rst_src 0 pwl(0 {vdd} {1*tc} {vdd} {1*tc+tr} 0)
rvg_rst vg_rst_src vg_rst 200
vhold_con hold_con_src 0 pwl(0 {vdd} {1*tc} {vdd} {1*tc+tr} 0 {4*tc} 0 {4*tc+tr} {vdd} {4.5*tc} {vdd} {4.5*tc+tr} 0)
rhold_con hold_con_src hold_con 200
vhold_trk hold_trk_src 0 pwl(0 {vdd} {1*tc} {vdd} {1*tc+tr} 0 {4*tc} 0 {4*tc+tr} {vdd} {4.5*tc} {vdd} {4.5*tc+tr} 0)
rhold_trk hold_trk_src hold_trk 200
vcal_tie cal_tie 0 0
vtop_rst top_rst_src 0 pwl(0 {vdd} {1.5*tc} {vdd} {1.5*tc+tr} 0)
rtop_rst top_rst_src top_rst 200

* LOOP FILTER
xcore vdda 0 ibias amp_en t4 t3 t2 t1 t0 vcm s1on s2on outp outn x1p x1n o1p o1n x2p x2n o2p o2n
+ cs1p cs1n cs2ap cs2an cs2tp cs2tn cs2dp cs2dn cs2bp cs2bn hp hn hqp hqn tp tn fp fn ccp ccn loop_core
xswitches vdda 0 vcm vrefp vrefn topp topn fp fn amp_en sel1 sel2 dump1 dump2 cal_open vg_rst hold_con
+ hold_trk cal_tie tgt_step tgt_neg s1on s2on outp outn x1p x1n o1p o1n x2p x2n o2p o2n
+ cs1p cs1n cs2ap cs2an cs2tp cs2tn cs2dp cs2dn cs2bp cs2bn hp hn hqp hqn tp tn ccp ccn loop_switches

.control
set num_threads=1
save outp outn hp hn fp fn vdda xcore.tail
tran 0.2n 6.15u 0 1n
let tc = 769.23e-9
let out = v(outp) - v(outn)

* SETTLING
* Integrator 1 settles to 1% of its value at the end of its cycle, integrator 2 to 1% of its value when
* the hold is released half a cycle after enable.
let at = 3.95*tc
meas tran final1 find out at=$&at
let band1 = abs(out - final1) - 0.01*abs(final1)
let t0 = 3*tc
meas tran last1 when band1=0 cross=last from=$&t0 to=$&at
let settle1 = 1e9*(last1 - t0)
let at = 4.5*tc - 1n
meas tran final2 find out at=$&at
let band2 = abs(out - final2) - 0.01*abs(final2)
let t0 = 4*tc
meas tran last2 when band2=0 cross=last from=$&t0 to=$&at
let settle2 = 1e9*(last2 - t0)

* TAIL HEADROOM
let headroom = 1000*(v(vdda) - v(xcore.tail))
let at = 3.9*tc
meas tran headroom1 find headroom at=$&at
let at = 4.45*tc
meas tran headroom2 find headroom at=$&at

* FLIPPED HOLD
* u2 = -(OUTP - OUTN) at the release, f once flipped with the amplifier still on, and f after the
* amplifier has gone off and until the next cycle 11
let at = 4.5*tc
meas tran out_release find out at=$&at
let u2_release = -out_release
let f = v(fp) - v(fn)
let fcm = (v(fp) + v(fn))/2
let at = 4.9*tc
meas tran f_flip find f at=$&at
let at = 5.5*tc
meas tran f_off find f at=$&at
meas tran fcm_off find fcm at=$&at
let at = 7.9*tc
meas tran f_late find f at=$&at
let hold_alpha = f_off/u2_release
let u2_release_mv = 1000*u2_release
let f_off_mv = 1000*f_off
let droop = 100*(f_flip - f_off)/f_flip
let leak = 100*(f_off - f_late)/f_off
let cm_mv = 1000*(fcm_off - 0.5)

echo "settle_ns = $&settle1"
echo "settle_ns = $&settle2"
echo "tail_headroom_mv = $&headroom1"
echo "tail_headroom_mv = $&headroom2"
echo "u2_release_mv = $&u2_release_mv"
echo "f_hold_mv = $&f_off_mv"
echo "hold_alpha = $&hold_alpha"
echo "hold_droop_pct = $&droop"
echo "hold_leak_pct = $&leak"
echo "hold_cm_mv = $&cm_mv"
.endc
.end
