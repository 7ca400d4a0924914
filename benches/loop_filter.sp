Loop filter with its switches: three conversion frames and three calibration measurements
.include ../char/models_tt.inc
.include ../cells/loop_core.sp
.include ../cells/loop_switches.sp

.param vdd=1.2 trim_code=12
.param tc=769.23n tr=100p
.param dlsb=3.90625m delta={4*dlsb}
.param r1=8m r3=-12m
.func bit(k) {floor(trim_code/2**k) - 2*floor(trim_code/2**(k+1))}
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

* TRIM CODE
vt4 t4 0 {vdd*bit(4)}
vt3 t3 0 {vdd*bit(3)}
vt2 t2 0 {vdd*bit(2)}
vt1 t1 0 {vdd*bit(1)}
vt0 t0 0 {vdd*bit(0)}

* DAC STAND-IN
* 19.6 pF a side from the top plates to bottom nodes that step by the residue or the calibration step
xdacp topp botp cap_cmim w=114.3u l=114.3u
xdacn topn botn cap_cmim w=114.3u l=114.3u
cw_topp topp 0 100f  $ main comparator pair and top-plate routing
cw_topn topn 0 100f  $ main comparator pair and top-plate routing
xrstp topp top_rst vcm 0 sg13_lv_nmos w=10u l=0.13u as=3p ad=3p ps=20.6u pd=20.6u
xrstn topn top_rst vcm 0 sg13_lv_nmos w=10u l=0.13u as=3p ad=3p ps=20.6u pd=20.6u
vbotp botp_src 0 pwl(0 0.5
+ {7*tc} 0.5 {7*tc+tr} {0.5-r1/2} {15.2*tc} {0.5-r1/2} {15.2*tc+tr} 0.5
+ {33*tc} 0.5 {33*tc+tr} {0.5-r3/2} {41.2*tc} {0.5-r3/2} {41.2*tc+tr} 0.5
+ {42.5*tc} 0.5 {42.5*tc+tr} {0.5+delta/2} {43.5*tc} {0.5+delta/2} {43.5*tc+tr} 0.5
+ {46.5*tc} 0.5 {46.5*tc+tr} {0.5-delta/2} {47.5*tc} {0.5-delta/2} {47.5*tc+tr} 0.5
+ {50.5*tc} 0.5 {50.5*tc+tr} {0.5+delta/2} {51.5*tc} {0.5+delta/2} {51.5*tc+tr} 0.5)
vbotn botn_src 0 pwl(0 0.5
+ {7*tc} 0.5 {7*tc+tr} {0.5+r1/2} {15.2*tc} {0.5+r1/2} {15.2*tc+tr} 0.5
+ {33*tc} 0.5 {33*tc+tr} {0.5+r3/2} {41.2*tc} {0.5+r3/2} {41.2*tc+tr} 0.5
+ {42.5*tc} 0.5 {42.5*tc+tr} {0.5-delta/2} {43.5*tc} {0.5-delta/2} {43.5*tc+tr} 0.5
+ {46.5*tc} 0.5 {46.5*tc+tr} {0.5+delta/2} {47.5*tc} {0.5+delta/2} {47.5*tc+tr} 0.5
+ {50.5*tc} 0.5 {50.5*tc+tr} {0.5-delta/2} {51.5*tc} {0.5-delta/2} {51.5*tc+tr} 0.5)
rbotp botp_src botp 50
rbotn botn_src botn 50

* COMPARATOR SECOND PAIR
cgfp fp 0 30f
cgfn fn 0 30f

* CONTROL LINES
* Clear cycle 1, frames start at cycles 2, 15 and 28, calibration measurements at 41 (+delta),
* 45 (-delta) and 49 (+delta without the target step)
vamp_en amp_en_src 0 pwl(0 0
+ {1*tc} 0 {1*tc+tr} {vdd} {2*tc} {vdd} {2*tc+tr} 0
+ {12*tc} 0 {12*tc+tr} {vdd} {14*tc} {vdd} {14*tc+tr} 0
+ {25*tc} 0 {25*tc+tr} {vdd} {27*tc} {vdd} {27*tc+tr} 0
+ {38*tc} 0 {38*tc+tr} {vdd} {40*tc} {vdd} {40*tc+tr} 0
+ {41*tc} 0 {41*tc+tr} {vdd} {44*tc} {vdd} {44*tc+tr} 0
+ {45*tc} 0 {45*tc+tr} {vdd} {48*tc} {vdd} {48*tc+tr} 0
+ {49*tc} 0 {49*tc+tr} {vdd} {52*tc} {vdd} {52*tc+tr} 0)
ramp_en amp_en_src amp_en 200

vsel1 sel1_src 0 pwl(0 0
+ {1*tc} 0 {1*tc+tr} {vdd} {2*tc} {vdd} {2*tc+tr} 0
+ {12*tc} 0 {12*tc+tr} {vdd} {13*tc} {vdd} {13*tc+tr} 0
+ {25*tc} 0 {25*tc+tr} {vdd} {26*tc} {vdd} {26*tc+tr} 0
+ {38*tc} 0 {38*tc+tr} {vdd} {39*tc} {vdd} {39*tc+tr} 0
+ {41*tc} 0 {41*tc+tr} {vdd} {44*tc} {vdd} {44*tc+tr} 0
+ {45*tc} 0 {45*tc+tr} {vdd} {48*tc} {vdd} {48*tc+tr} 0
+ {49*tc} 0 {49*tc+tr} {vdd} {52*tc} {vdd} {52*tc+tr} 0)
rsel1 sel1_src sel1 200

vsel2 sel2_src 0 pwl(0 0
+ {1*tc} 0 {1*tc+tr} {vdd} {2*tc} {vdd} {2*tc+tr} 0
+ {13*tc} 0 {13*tc+tr} {vdd} {14*tc} {vdd} {14*tc+tr} 0
+ {26*tc} 0 {26*tc+tr} {vdd} {27*tc} {vdd} {27*tc+tr} 0
+ {39*tc} 0 {39*tc+tr} {vdd} {40*tc} {vdd} {40*tc+tr} 0)
rsel2 sel2_src sel2 200

vdump1 dump1_src 0 pwl(0 0
+ {12*tc} 0 {12*tc+tr} {vdd} {13*tc} {vdd} {13*tc+tr} 0
+ {25*tc} 0 {25*tc+tr} {vdd} {26*tc} {vdd} {26*tc+tr} 0
+ {38*tc} 0 {38*tc+tr} {vdd} {39*tc} {vdd} {39*tc+tr} 0
+ {43*tc} 0 {43*tc+tr} {vdd} {44*tc} {vdd} {44*tc+tr} 0
+ {47*tc} 0 {47*tc+tr} {vdd} {48*tc} {vdd} {48*tc+tr} 0
+ {51*tc} 0 {51*tc+tr} {vdd} {52*tc} {vdd} {52*tc+tr} 0)
rdump1 dump1_src dump1 200

vdump2 dump2_src 0 pwl(0 0
+ {13*tc} 0 {13*tc+tr} {vdd} {14*tc} {vdd} {14*tc+tr} 0
+ {26*tc} 0 {26*tc+tr} {vdd} {27*tc} {vdd} {27*tc+tr} 0
+ {39*tc} 0 {39*tc+tr} {vdd} {40*tc} {vdd} {40*tc+tr} 0)
rdump2 dump2_src dump2 200

vvg_rst vg_rst_src 0 pwl(0 {vdd} {2*tc} {vdd} {2*tc+tr} 0
+ {41*tc} 0 {41*tc+tr} {vdd} {43*tc} {vdd} {43*tc+tr} 0
+ {45*tc} 0 {45*tc+tr} {vdd} {47*tc} {vdd} {47*tc+tr} 0
+ {49*tc} 0 {49*tc+tr} {vdd} {51*tc} {vdd} {51*tc+tr} 0)
rvg_rst vg_rst_src vg_rst 200

vhold_con hold_con_src 0 pwl(0 0
+ {1*tc} 0 {1*tc+tr} {vdd} {2*tc} {vdd} {2*tc+tr} 0
+ {13*tc} 0 {13*tc+tr} {vdd} {14*tc} {vdd} {14*tc+tr} 0
+ {26*tc} 0 {26*tc+tr} {vdd} {27*tc} {vdd} {27*tc+tr} 0
+ {39*tc} 0 {39*tc+tr} {vdd} {40*tc} {vdd} {40*tc+tr} 0
+ {41*tc} 0 {41*tc+tr} {vdd} {43.5*tc} {vdd} {43.5*tc+tr} 0
+ {45*tc} 0 {45*tc+tr} {vdd} {47.5*tc} {vdd} {47.5*tc+tr} 0
+ {49*tc} 0 {49*tc+tr} {vdd} {51.5*tc} {vdd} {51.5*tc+tr} 0)
rhold_con hold_con_src hold_con 200

vhold_trk hold_trk_src 0 pwl(0 {vdd} {2*tc} {vdd} {2*tc+tr} 0
+ {13*tc} 0 {13*tc+tr} {vdd} {13.5*tc} {vdd} {13.5*tc+tr} 0
+ {26*tc} 0 {26*tc+tr} {vdd} {26.5*tc} {vdd} {26.5*tc+tr} 0
+ {39*tc} 0 {39*tc+tr} {vdd} {39.5*tc} {vdd} {39.5*tc+tr} 0
+ {41*tc} 0 {41*tc+tr} {vdd} {42*tc} {vdd} {42*tc+tr} 0
+ {45*tc} 0 {45*tc+tr} {vdd} {46*tc} {vdd} {46*tc+tr} 0
+ {49*tc} 0 {49*tc+tr} {vdd} {50*tc} {vdd} {50*tc+tr} 0)
rhold_trk hold_trk_src hold_trk 200

vcal_tie cal_tie 0 0

vcal_open cal_open_src 0 pwl(0 0
+ {41*tc} 0 {41*tc+tr} {vdd} {44*tc} {vdd} {44*tc+tr} 0
+ {45*tc} 0 {45*tc+tr} {vdd} {48*tc} {vdd} {48*tc+tr} 0
+ {49*tc} 0 {49*tc+tr} {vdd} {52*tc} {vdd} {52*tc+tr} 0)
rcal_open cal_open_src cal_open 200

vtgt_step tgt_step_src 0 pwl(0 0
+ {43*tc} 0 {43*tc+tr} {vdd} {45*tc} {vdd} {45*tc+tr} 0
+ {47*tc} 0 {47*tc+tr} {vdd} {49*tc} {vdd} {49*tc+tr} 0)
rtgt_step tgt_step_src tgt_step 200

vtgt_neg tgt_neg_src 0 pwl(0 0
+ {45*tc} 0 {45*tc+tr} {vdd} {49*tc} {vdd} {49*tc+tr} 0)
rtgt_neg tgt_neg_src tgt_neg 200

vtop_rst top_rst_src 0 pwl(0 {vdd} {2.5*tc} {vdd} {2.5*tc+tr} 0
+ {15*tc} 0 {15*tc+tr} {vdd} {15.5*tc} {vdd} {15.5*tc+tr} 0
+ {28*tc} 0 {28*tc+tr} {vdd} {28.5*tc} {vdd} {28.5*tc+tr} 0
+ {41*tc} 0 {41*tc+tr} {vdd} {42*tc} {vdd} {42*tc+tr} 0
+ {43*tc} 0 {43*tc+tr} {vdd} {46*tc} {vdd} {46*tc+tr} 0
+ {47*tc} 0 {47*tc+tr} {vdd} {50*tc} {vdd} {50*tc+tr} 0
+ {51*tc} 0 {51*tc+tr} {vdd} {53*tc} {vdd} {53*tc+tr} 0)
rtop_rst top_rst_src top_rst 200

* LOOP FILTER
xcore vdda 0 ibias amp_en t4 t3 t2 t1 t0 vcm s1on s2on outp outn x1p x1n o1p o1n x2p x2n o2p o2n
+ cs1p cs1n cs2ap cs2an cs2tp cs2tn cs2dp cs2dn cs2bp cs2bn hp hn hqp hqn tp tn fp fn ccp ccn loop_core
xswitches vdda 0 vcm vrefp vrefn topp topn fp fn sel1 sel2 dump1 dump2 cal_open vg_rst hold_con
+ hold_trk cal_tie tgt_step tgt_neg s1on s2on outp outn x1p x1n o1p o1n x2p x2n o2p o2n
+ cs1p cs1n cs2ap cs2an cs2tp cs2tn cs2dp cs2dn cs2bp cs2bn hp hn hqp hqn tp tn ccp ccn loop_switches

.control
set num_threads=1
save topp topn outp outn fp fn x1p x1n x2p x2n o1p o1n o2p o2n hp hn cs2tp cs2tn cs2dp cs2dn cs2ap cs2an
tran 1n 40.77u 0 5n

* SAMPLES
let tc = 769.23e-9
let at = 11.9*tc
meas tran r_1_a find v(topn) at=$&at
meas tran r_1_b find v(topp) at=$&at
let r_1 = r_1_a - r_1_b
let at = 24.9*tc
meas tran r_2_a find v(topn) at=$&at
meas tran r_2_b find v(topp) at=$&at
let r_2 = r_2_a - r_2_b
let at = 37.9*tc
meas tran r_3_a find v(topn) at=$&at
meas tran r_3_b find v(topp) at=$&at
let r_3 = r_3_a - r_3_b
let at = 12.95*tc
meas tran o1_1_a find v(outp) at=$&at
meas tran o1_1_b find v(outn) at=$&at
let o1_1 = o1_1_a - o1_1_b
let at = 25.95*tc
meas tran o1_2_a find v(outp) at=$&at
meas tran o1_2_b find v(outn) at=$&at
let o1_2 = o1_2_a - o1_2_b
let at = 38.95*tc
meas tran o1_3_a find v(outp) at=$&at
meas tran o1_3_b find v(outn) at=$&at
let o1_3 = o1_3_a - o1_3_b
let at = 13.95*tc
meas tran o2_1_a find v(outp) at=$&at
meas tran o2_1_b find v(outn) at=$&at
let o2_1 = o2_1_a - o2_1_b
let at = 26.95*tc
meas tran o2_2_a find v(outp) at=$&at
meas tran o2_2_b find v(outn) at=$&at
let o2_2 = o2_2_a - o2_2_b
let at = 39.95*tc
meas tran o2_3_a find v(outp) at=$&at
meas tran o2_3_b find v(outn) at=$&at
let o2_3 = o2_3_a - o2_3_b
let at = 14.9*tc
meas tran f_1_a find v(fp) at=$&at
meas tran f_1_b find v(fn) at=$&at
let f_1 = f_1_a - f_1_b
let at = 24.9*tc
meas tran f_1late_a find v(fp) at=$&at
meas tran f_1late_b find v(fn) at=$&at
let f_1late = f_1late_a - f_1late_b
let at = 27.9*tc
meas tran f_2_a find v(fp) at=$&at
meas tran f_2_b find v(fn) at=$&at
let f_2 = f_2_a - f_2_b
let at = 44.9*tc
meas tran cal_plus_a find v(fp) at=$&at
meas tran cal_plus_b find v(fn) at=$&at
let cal_plus = cal_plus_a - cal_plus_b
let at = 48.9*tc
meas tran cal_minus_a find v(fp) at=$&at
meas tran cal_minus_b find v(fn) at=$&at
let cal_minus = cal_minus_a - cal_minus_b
let at = 52.9*tc
meas tran cal_raw_a find v(fp) at=$&at
meas tran cal_raw_b find v(fn) at=$&at
let cal_raw = cal_raw_a - cal_raw_b
let at = 38.95*tc
meas tran x1p_v find v(x1p) at=$&at
meas tran x1n_v find v(x1n) at=$&at
let at = 39.95*tc
meas tran x2p_v find v(x2p) at=$&at
meas tran x2n_v find v(x2n) at=$&at

* FILTER COEFFICIENTS
* u is the filter state, -(OUTP - OUTN), positive for positive r.
let u1_1 = -o1_1
let u1_2 = -o1_2
let u1_3 = -o1_3
let u2_1 = -o2_1
let u2_2 = -o2_2
let u2_3 = -o2_3
let b1 = u1_1/r_1
let p1 = u1_2/u1_1
let u1_3_check = (p1*u1_2 + b1*r_3)/u1_3
let b2a = (u2_3 - u2_2*u2_2/u2_1 - u2_1*r_3/r_1)/(u1_3 - u1_2*u2_2/u2_1 - u1_1*r_3/r_1)
let b2b = (u2_1 - b2a*u1_1)/r_1
let p2 = (u2_2 - b2a*u1_2)/u2_1
let alpha = f_1/u2_1
let hold_droop_pct = 100*(f_1 - f_1late)/f_1
let x1_offset_mv = 1000*((x1p_v + x1n_v)/2 - 0.5)
let x2_offset_mv = 1000*((x2p_v + x2n_v)/2 - 0.5)

* FLOATING NODES
* Lowest and highest level of every floating plate over the whole run, amplifier off included
let node_min_v = vecmin(v(x1p))
let node_max_v = vecmax(v(x1p))
foreach node x1n x2p x2n o1p o1n o2p o2n hp hn cs2tp cs2tn cs2dp cs2dn cs2ap cs2an fp fn
let low = vecmin(v($node))
let high = vecmax(v($node))
let node_min_v = low*(low lt node_min_v) + node_min_v*(low ge node_min_v)
let node_max_v = high*(high gt node_max_v) + node_max_v*(high le node_max_v)
end

* CALIBRATION
* cal_raw is the amplified step alone, cal_plus and cal_minus carry the target step as well.
let target_step = cal_raw - cal_plus
let cal_null_pct = 100*(cal_plus - cal_minus)/(2*cal_raw)

echo "r_1 = $&r_1"
echo "u1_1 = $&u1_1"
echo "u2_1 = $&u2_1"
echo "f_1 = $&f_1"
echo "b1 = $&b1"
echo "p1 = $&p1"
echo "u1_3_check = $&u1_3_check"
echo "b2a = $&b2a"
echo "b2b = $&b2b"
echo "p2 = $&p2"
echo "alpha = $&alpha"
echo "hold_droop_pct = $&hold_droop_pct"
echo "x1_offset_mv = $&x1_offset_mv"
echo "x2_offset_mv = $&x2_offset_mv"
echo "node_min_v = $&node_min_v"
echo "node_max_v = $&node_max_v"
echo "cal_raw = $&cal_raw"
echo "cal_plus = $&cal_plus"
echo "cal_minus = $&cal_minus"
echo "target_step = $&target_step"
echo "cal_null_pct = $&cal_null_pct"
.endc
.end
