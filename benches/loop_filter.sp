Loop filter with its switches: static gain, the calibration search, filter coefficients and hold network
.include ../char/models_tt.inc
.include ../cells/loop_core.sp
.include ../cells/loop_switches.sp
.include ../cells/comparator.sp

.param vdd=1.2 code=12 part=1 tgt_on=1 dv=0 s0m=-4m s0p=-4m ds=1m
.param tc=769.23n tr=100p
.param dlsb=3.90625m delta={4*dlsb}
.param r1=8m r3=-12m
.func bit(k) {floor(code/2**k) - 2*floor(code/2**(k+1))}
* The floating plates need a DC path for the operating point. 10 TOhm moves them by under 50 uV
* over the run.
.option rshunt=1e13 noinit

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd + dv}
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

.if (part < 4)
* COMPARATOR SECOND PAIR
cgfp fp 0 60f
cgfn fn 0 60f
.endif

.if (part == 1)
* STATIC GAIN
* Amplifier on with integrator 1 selected and Ci1 off the outputs, as in a calibration decision, with
* X1P swept by +-1 mV around VCM
vxp x1p vcm 0
vxn x1n vcm 0
vtop topp vcm 0
vton topn vcm 0
vamp_en amp_en 0 {vdd + dv}
vsel1 sel1 0 {vdd + dv}
vsel2 sel2 0 0
vdump1 dump1 0 {vdd + dv}
vdump2 dump2 0 0
vcal_open cal_open 0 {vdd + dv}
vvg_rst vg_rst 0 0
vhold_con hold_con 0 {vdd + dv}
vhold_trk hold_trk 0 {vdd + dv}
vcal_tie cal_tie 0 0
vtgt_step tgt_step 0 0
vtgt_neg tgt_neg 0 0

.else
* DAC STAND-IN
* 19.6 pF a side from the top plates to bottom nodes that step by the residue or the calibration step
xdacp topp botp cap_cmim w=114.3u l=114.3u
xdacn topn botn cap_cmim w=114.3u l=114.3u
cw_topp topp 0 250f  $ main comparator pair, routing and the array's own parasitics
cw_topn topn 0 250f  $ main comparator pair, routing and the array's own parasitics
xrstp topp top_rst vcm 0 sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xrstn topn top_rst vcm 0 sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
rbotp botp_src botp 50
rbotn botn_src botn 50
.endif

.if (part == 2)
* CALIBRATION MEASUREMENTS
* Idle cycle 0, then a -delta measurement from cycle 1 (rest code 260, step to 256 on the falling edge
* of C2, decisions from cycle 5 to 13) and a +delta measurement from cycle 14 (decision in cycle 18),
* with every line as the sequencer drives it
vbotp botp_src 0 pwl(0 {0.5+delta/2} {2.5*tc} {0.5+delta/2} {2.5*tc+tr} 0.5
+ {15.5*tc} 0.5 {15.5*tc+tr} {0.5+delta/2} {16.5*tc} {0.5+delta/2} {16.5*tc+tr} 0.5)
vbotn botn_src 0 pwl(0 {0.5-delta/2} {2.5*tc} {0.5-delta/2} {2.5*tc+tr} 0.5
+ {15.5*tc} 0.5 {15.5*tc+tr} {0.5-delta/2} {16.5*tc} {0.5-delta/2} {16.5*tc+tr} 0.5)
vamp_en amp_en 0 pwl(0 0 {1*tc} 0 {1*tc+tr} {vdd})
vsel1 sel1 0 pwl(0 0 {1*tc} 0 {1*tc+tr} {vdd})
vsel2 sel2 0 0
vcal_open cal_open 0 pwl(0 0 {1*tc} 0 {1*tc+tr} {vdd})
vhold_con hold_con 0 pwl(0 0 {1*tc} 0 {1*tc+tr} {vdd})
vdump2 dump2 0 0
vvg_rst vg_rst 0 pwl(0 {vdd} {2*tc} {vdd} {2*tc+tr} 0 {14*tc} 0 {14*tc+tr} {vdd} {15*tc} {vdd} {15*tc+tr} 0)
vhold_trk hold_trk 0 pwl(0 {vdd} {2*tc} {vdd} {2*tc+tr} 0 {14*tc} 0 {14*tc+tr} {vdd} {15*tc} {vdd} {15*tc+tr} 0)
vcal_tie cal_tie 0 pwl(0 0 {1*tc} 0 {1*tc+tr} {vdd} {3*tc} {vdd} {3*tc+tr} 0
+ {14*tc} 0 {14*tc+tr} {vdd} {16*tc} {vdd} {16*tc+tr} 0)
vdump1 dump1 0 pwl(0 0 {3*tc} 0 {3*tc+tr} {vdd} {14*tc} {vdd} {14*tc+tr} 0 {16*tc} 0 {16*tc+tr} {vdd})
vtgt_step tgt_step 0 pwl(0 0 {3*tc} 0 {3*tc+tr} {vdd*tgt_on} {14*tc} {vdd*tgt_on} {14*tc+tr} 0
+ {16*tc} 0 {16*tc+tr} {vdd*tgt_on})
vtgt_neg tgt_neg 0 pwl(0 0 {1*tc} 0 {1*tc+tr} {vdd} {14*tc} {vdd} {14*tc+tr} 0)
vtop_rst top_rst 0 pwl(0 {vdd} {2*tc} {vdd} {2*tc+tr} 0 {3.5*tc} 0 {3.5*tc+tr} {vdd} {4*tc} {vdd} {4*tc+tr} 0
+ {14*tc} 0 {14*tc+tr} {vdd} {15*tc} {vdd} {15*tc+tr} 0 {16.5*tc} 0 {16.5*tc+tr} {vdd} {17*tc} {vdd}
+ {17*tc+tr} 0)
.endif

.if (part == 4)
* COMPARATOR ON THE HOLD NETWORK
* The same two measurements with the comparator's second pair on FP and FN, firing nine times in each.
* From the reset after the step the bottom nodes step the top plates by s0m, s0m + ds, ... s0m + 8 ds
* before the decisions (s0m in -delta, s0p in +delta), which shows where each measurement balances.
vbotp botp_src 0 pwl(0 {0.5+delta/2} {2.5*tc} {0.5+delta/2} {2.5*tc+tr} 0.5
+ {4.5*tc} 0.5 {4.5*tc+tr} {0.5+s0m/2}
+ {5.5*tc} {0.5+(s0m+0*ds)/2} {5.5*tc+tr} {0.5+(s0m+1*ds)/2}
+ {6.5*tc} {0.5+(s0m+1*ds)/2} {6.5*tc+tr} {0.5+(s0m+2*ds)/2}
+ {7.5*tc} {0.5+(s0m+2*ds)/2} {7.5*tc+tr} {0.5+(s0m+3*ds)/2}
+ {8.5*tc} {0.5+(s0m+3*ds)/2} {8.5*tc+tr} {0.5+(s0m+4*ds)/2}
+ {9.5*tc} {0.5+(s0m+4*ds)/2} {9.5*tc+tr} {0.5+(s0m+5*ds)/2}
+ {10.5*tc} {0.5+(s0m+5*ds)/2} {10.5*tc+tr} {0.5+(s0m+6*ds)/2}
+ {11.5*tc} {0.5+(s0m+6*ds)/2} {11.5*tc+tr} {0.5+(s0m+7*ds)/2}
+ {12.5*tc} {0.5+(s0m+7*ds)/2} {12.5*tc+tr} {0.5+(s0m+8*ds)/2}
+ {13.9*tc} {0.5+(s0m+8*ds)/2} {13.9*tc+tr} 0.5 {15.5*tc} 0.5 {15.5*tc+tr} {0.5+delta/2} {16.5*tc} {0.5+delta/2} {16.5*tc+tr} 0.5
+ {17.5*tc} 0.5 {17.5*tc+tr} {0.5+s0p/2}
+ {18.5*tc} {0.5+(s0p+0*ds)/2} {18.5*tc+tr} {0.5+(s0p+1*ds)/2}
+ {19.5*tc} {0.5+(s0p+1*ds)/2} {19.5*tc+tr} {0.5+(s0p+2*ds)/2}
+ {20.5*tc} {0.5+(s0p+2*ds)/2} {20.5*tc+tr} {0.5+(s0p+3*ds)/2}
+ {21.5*tc} {0.5+(s0p+3*ds)/2} {21.5*tc+tr} {0.5+(s0p+4*ds)/2}
+ {22.5*tc} {0.5+(s0p+4*ds)/2} {22.5*tc+tr} {0.5+(s0p+5*ds)/2}
+ {23.5*tc} {0.5+(s0p+5*ds)/2} {23.5*tc+tr} {0.5+(s0p+6*ds)/2}
+ {24.5*tc} {0.5+(s0p+6*ds)/2} {24.5*tc+tr} {0.5+(s0p+7*ds)/2}
+ {25.5*tc} {0.5+(s0p+7*ds)/2} {25.5*tc+tr} {0.5+(s0p+8*ds)/2})
vbotn botn_src 0 pwl(0 {0.5-delta/2} {2.5*tc} {0.5-delta/2} {2.5*tc+tr} 0.5
+ {4.5*tc} 0.5 {4.5*tc+tr} {0.5-s0m/2}
+ {5.5*tc} {0.5-(s0m+0*ds)/2} {5.5*tc+tr} {0.5-(s0m+1*ds)/2}
+ {6.5*tc} {0.5-(s0m+1*ds)/2} {6.5*tc+tr} {0.5-(s0m+2*ds)/2}
+ {7.5*tc} {0.5-(s0m+2*ds)/2} {7.5*tc+tr} {0.5-(s0m+3*ds)/2}
+ {8.5*tc} {0.5-(s0m+3*ds)/2} {8.5*tc+tr} {0.5-(s0m+4*ds)/2}
+ {9.5*tc} {0.5-(s0m+4*ds)/2} {9.5*tc+tr} {0.5-(s0m+5*ds)/2}
+ {10.5*tc} {0.5-(s0m+5*ds)/2} {10.5*tc+tr} {0.5-(s0m+6*ds)/2}
+ {11.5*tc} {0.5-(s0m+6*ds)/2} {11.5*tc+tr} {0.5-(s0m+7*ds)/2}
+ {12.5*tc} {0.5-(s0m+7*ds)/2} {12.5*tc+tr} {0.5-(s0m+8*ds)/2}
+ {13.9*tc} {0.5-(s0m+8*ds)/2} {13.9*tc+tr} 0.5 {15.5*tc} 0.5 {15.5*tc+tr} {0.5-delta/2} {16.5*tc} {0.5-delta/2} {16.5*tc+tr} 0.5
+ {17.5*tc} 0.5 {17.5*tc+tr} {0.5-s0p/2}
+ {18.5*tc} {0.5-(s0p+0*ds)/2} {18.5*tc+tr} {0.5-(s0p+1*ds)/2}
+ {19.5*tc} {0.5-(s0p+1*ds)/2} {19.5*tc+tr} {0.5-(s0p+2*ds)/2}
+ {20.5*tc} {0.5-(s0p+2*ds)/2} {20.5*tc+tr} {0.5-(s0p+3*ds)/2}
+ {21.5*tc} {0.5-(s0p+3*ds)/2} {21.5*tc+tr} {0.5-(s0p+4*ds)/2}
+ {22.5*tc} {0.5-(s0p+4*ds)/2} {22.5*tc+tr} {0.5-(s0p+5*ds)/2}
+ {23.5*tc} {0.5-(s0p+5*ds)/2} {23.5*tc+tr} {0.5-(s0p+6*ds)/2}
+ {24.5*tc} {0.5-(s0p+6*ds)/2} {24.5*tc+tr} {0.5-(s0p+7*ds)/2}
+ {25.5*tc} {0.5-(s0p+7*ds)/2} {25.5*tc+tr} {0.5-(s0p+8*ds)/2})
vamp_en amp_en 0 pwl(0 0 {1*tc} 0 {1*tc+tr} {vdd})
vsel1 sel1 0 pwl(0 0 {1*tc} 0 {1*tc+tr} {vdd})
vsel2 sel2 0 0
vcal_open cal_open 0 pwl(0 0 {1*tc} 0 {1*tc+tr} {vdd})
vhold_con hold_con 0 pwl(0 0 {1*tc} 0 {1*tc+tr} {vdd})
vdump2 dump2 0 0
vvg_rst vg_rst 0 pwl(0 {vdd} {2*tc} {vdd} {2*tc+tr} 0 {14*tc} 0 {14*tc+tr} {vdd} {15*tc} {vdd} {15*tc+tr} 0)
vhold_trk hold_trk 0 pwl(0 {vdd} {2*tc} {vdd} {2*tc+tr} 0 {14*tc} 0 {14*tc+tr} {vdd} {15*tc} {vdd} {15*tc+tr} 0)
vcal_tie cal_tie 0 pwl(0 0 {1*tc} 0 {1*tc+tr} {vdd} {3*tc} {vdd} {3*tc+tr} 0
+ {14*tc} 0 {14*tc+tr} {vdd} {16*tc} {vdd} {16*tc+tr} 0)
vdump1 dump1 0 pwl(0 0 {3*tc} 0 {3*tc+tr} {vdd} {14*tc} {vdd} {14*tc+tr} 0 {16*tc} 0 {16*tc+tr} {vdd})
vtgt_step tgt_step 0 pwl(0 0 {3*tc} 0 {3*tc+tr} {vdd*tgt_on} {14*tc} {vdd*tgt_on} {14*tc+tr} 0
+ {16*tc} 0 {16*tc+tr} {vdd*tgt_on})
vtgt_neg tgt_neg 0 pwl(0 0 {1*tc} 0 {1*tc+tr} {vdd} {14*tc} {vdd} {14*tc+tr} 0)
vtop_rst top_rst 0 pwl(0 {vdd} {2*tc} {vdd} {2*tc+tr} 0 {3.5*tc} 0 {3.5*tc+tr} {vdd} {4*tc} {vdd} {4*tc+tr} 0
+ {14*tc} 0 {14*tc+tr} {vdd} {15*tc} {vdd} {15*tc+tr} 0 {16.5*tc} 0 {16.5*tc+tr} {vdd} {17*tc} {vdd}
+ {17*tc+tr} 0)
vclk clk 0 pulse(0 {vdd} 0 100p 100p {tc/2-100p} {tc})
ven en 0 pwl(0 0 {4.5*tc} 0 {4.5*tc+tr} {vdd} {13.5*tc} {vdd} {13.5*tc+tr} 0 {17.5*tc} 0 {17.5*tc+tr} {vdd}
+ {26.5*tc} {vdd} {26.5*tc+tr} 0)
xcmp vdda 0 clk cko en topp topn fp fn cout comparator
.endif

.if (part == 3)
* CONVERSION FRAMES
* Clear cycle 1, frames start at cycles 2, 15 and 28. The hold tracks in the first half of each cycle 11
* and is flipped from its falling edge.
vbotp botp_src 0 pwl(0 0.5
+ {7*tc} 0.5 {7*tc+tr} {0.5-r1/2} {15.2*tc} {0.5-r1/2} {15.2*tc+tr} 0.5
+ {33*tc} 0.5 {33*tc+tr} {0.5-r3/2} {41.2*tc} {0.5-r3/2} {41.2*tc+tr} 0.5)
vbotn botn_src 0 pwl(0 0.5
+ {7*tc} 0.5 {7*tc+tr} {0.5+r1/2} {15.2*tc} {0.5+r1/2} {15.2*tc+tr} 0.5
+ {33*tc} 0.5 {33*tc+tr} {0.5+r3/2} {41.2*tc} {0.5+r3/2} {41.2*tc+tr} 0.5)
vamp_en amp_en 0 pwl(0 0
+ {1*tc} 0 {1*tc+tr} {vdd} {2*tc} {vdd} {2*tc+tr} 0
+ {12*tc} 0 {12*tc+tr} {vdd} {14*tc} {vdd} {14*tc+tr} 0
+ {25*tc} 0 {25*tc+tr} {vdd} {27*tc} {vdd} {27*tc+tr} 0
+ {38*tc} 0 {38*tc+tr} {vdd} {40*tc} {vdd} {40*tc+tr} 0)
vsel1 sel1 0 pwl(0 0
+ {1*tc} 0 {1*tc+tr} {vdd} {2*tc} {vdd} {2*tc+tr} 0
+ {12*tc} 0 {12*tc+tr} {vdd} {13*tc} {vdd} {13*tc+tr} 0
+ {25*tc} 0 {25*tc+tr} {vdd} {26*tc} {vdd} {26*tc+tr} 0
+ {38*tc} 0 {38*tc+tr} {vdd} {39*tc} {vdd} {39*tc+tr} 0)
vsel2 sel2 0 pwl(0 0
+ {1*tc} 0 {1*tc+tr} {vdd} {2*tc} {vdd} {2*tc+tr} 0
+ {13*tc} 0 {13*tc+tr} {vdd} {14*tc} {vdd} {14*tc+tr} 0
+ {26*tc} 0 {26*tc+tr} {vdd} {27*tc} {vdd} {27*tc+tr} 0
+ {39*tc} 0 {39*tc+tr} {vdd} {40*tc} {vdd} {40*tc+tr} 0)
vdump1 dump1 0 pwl(0 0
+ {12*tc} 0 {12*tc+tr} {vdd} {13*tc} {vdd} {13*tc+tr} 0
+ {25*tc} 0 {25*tc+tr} {vdd} {26*tc} {vdd} {26*tc+tr} 0
+ {38*tc} 0 {38*tc+tr} {vdd} {39*tc} {vdd} {39*tc+tr} 0)
vdump2 dump2 0 pwl(0 0
+ {13*tc} 0 {13*tc+tr} {vdd} {14*tc} {vdd} {14*tc+tr} 0
+ {26*tc} 0 {26*tc+tr} {vdd} {27*tc} {vdd} {27*tc+tr} 0
+ {39*tc} 0 {39*tc+tr} {vdd} {40*tc} {vdd} {40*tc+tr} 0)
vvg_rst vg_rst 0 pwl(0 {vdd} {2*tc} {vdd} {2*tc+tr} 0)
vhold_con hold_con 0 pwl(0 0
+ {1*tc} 0 {1*tc+tr} {vdd} {1.5*tc} {vdd} {1.5*tc+tr} 0
+ {13*tc} 0 {13*tc+tr} {vdd} {13.5*tc} {vdd} {13.5*tc+tr} 0
+ {26*tc} 0 {26*tc+tr} {vdd} {26.5*tc} {vdd} {26.5*tc+tr} 0
+ {39*tc} 0 {39*tc+tr} {vdd} {39.5*tc} {vdd} {39.5*tc+tr} 0)
vhold_trk hold_trk 0 pwl(0 {vdd} {1.5*tc} {vdd} {1.5*tc+tr} 0
+ {13*tc} 0 {13*tc+tr} {vdd} {13.5*tc} {vdd} {13.5*tc+tr} 0
+ {26*tc} 0 {26*tc+tr} {vdd} {26.5*tc} {vdd} {26.5*tc+tr} 0
+ {39*tc} 0 {39*tc+tr} {vdd} {39.5*tc} {vdd} {39.5*tc+tr} 0)
vcal_tie cal_tie 0 0
vcal_open cal_open 0 0
vtgt_step tgt_step 0 0
vtgt_neg tgt_neg 0 0
vtop_rst top_rst 0 pwl(0 {vdd} {2.5*tc} {vdd} {2.5*tc+tr} 0
+ {15*tc} 0 {15*tc+tr} {vdd} {15.5*tc} {vdd} {15.5*tc+tr} 0
+ {28*tc} 0 {28*tc+tr} {vdd} {28.5*tc} {vdd} {28.5*tc+tr} 0)
.endif

* LOOP FILTER
xcore vdda 0 ibias amp_en t4 t3 t2 t1 t0 vcm s1on s2on outp outn x1p x1n o1p o1n x2p x2n o2p o2n
+ cs1p cs1n cs2ap cs2an cs2tp cs2tn cs2dp cs2dn cs2bp cs2bn hp hn hqp hqn tp tn fp fn ccp ccn loop_core
xswitches vdda 0 vcm vrefp vrefn topp topn fp fn amp_en sel1 sel2 dump1 dump2 cal_open vg_rst hold_con
+ hold_trk cal_tie tgt_step tgt_neg s1on s2on outp outn x1p x1n o1p o1n x2p x2n o2p o2n
+ cs1p cs1n cs2ap cs2an cs2tp cs2tn cs2dp cs2dn cs2bp cs2bn hp hn hqp hqn tp tn ccp ccn loop_switches

.control
set num_threads=1
set tc = 769.23e-9
* The supply step goes up at the low supply corner and down elsewhere, inside 1.08 to 1.32 V.
op
if vdda < 1.1
  set step = 0.06
else
  set step = -0.06
end

* STATIC GAIN AT THE ENDS AND THE NOMINAL CODE
alterparam part=1
foreach trial 0 12 31
  alterparam code=$trial
  reset
  dc vxp -1m 1m 1m
  let gain = (v(outp)[2] - v(outn)[2] - v(outp)[0] + v(outn)[0])/2m
  echo "static_gain_$trial = $&gain"
end

* SEARCH
* The search of the sequencer, trim bit by trim bit, MSB first. The comparator's +delta decision is
* read here as the sign of f(+delta) - f(-delta) at the two decision edges: positive means gain high.
alterparam part=2
alterparam tgt_on=1
set found = 0
foreach weight 16 8 4 2 1
  let trial = $found + $weight
  set trial = "$&trial"
  alterparam code=$trial
  reset
  save fp fn
  tran 1n 14.615u 0 5n
  let f = v(fp) - v(fn)
  let at = 4.98*$tc
  meas tran f_minus find f at=$&at
  let at = 17.98*$tc
  meas tran f_plus find f at=$&at
  if f_plus - f_minus le 0
    set found = $trial
  end
  let decision_mv = 1000*(f_plus - f_minus)
  echo "trial $trial: f(+delta) - f(-delta) = $&decision_mv mV"
end
echo "block_code = $found"

* RESPONSE AT THE FOUND CODE
* Each measurement runs from its reference, when hold_trk falls, to its decision. The response that
* the search sees is the amplifier's output against X1 from -delta to +delta. The raw run has no
* target step, so the target's share of f is known and the null can be put in static gain.
alterparam code=$found
foreach target 1 0
  alterparam tgt_on=$target
  reset
  save fp fn outp outn x1p x1n
  tran 1n 14.615u 0 5n
  let f = v(fp) - v(fn)
  let out = v(outp) - v(outn)
  let x1 = v(x1p) - v(x1n)
  let at = 4.98*$tc
  meas tran f_minus find f at=$&at
  meas tran out_minus find out at=$&at
  meas tran x1_minus find x1 at=$&at
  let at = 13.98*$tc
  meas tran f_minus_late find f at=$&at
  let at = 17.98*$tc
  meas tran f_plus find f at=$&at
  meas tran out_plus find out at=$&at
  meas tran x1_plus find x1 at=$&at
  let at = 2.4*$tc
  meas tran out_minus_ref find out at=$&at
  meas tran x1_minus_ref find x1 at=$&at
  let at = 15.4*$tc
  meas tran out_plus_ref find out at=$&at
  meas tran x1_plus_ref find x1 at=$&at
  let swing = (out_plus - out_plus_ref) - (out_minus - out_minus_ref)
  let input = (x1_plus - x1_plus_ref) - (x1_minus - x1_minus_ref)
  let seen_gain = swing/input
  let f_swing = f_plus - f_minus
  let drift = 1e6*(f_minus_late - f_minus)
  let centre_minus = 3.25*f_minus - 4e-3
  let centre_plus = 3.25*f_plus - 4e-3
  set centre_minus_$target = "$&centre_minus"
  set centre_plus_$target = "$&centre_plus"
  set f_swing_$target = "$&f_swing"
  set seen_gain_$target = "$&seen_gain"
  set input_$target = "$&input"
  set drift_$target = "$&drift"
end
alterparam part=1
alterparam dv=0
reset
dc vxp -1m 1m 1m
let static_gain = (v(outp)[2] - v(outn)[2] - v(outp)[0] + v(outn)[0])/2m
let headroom = 1000*(vdda[1] - v(xcore.tail)[1])
let out_cm = (v(outp)[1] + v(outn)[1])/2
let seen_ratio = $seen_gain_0/static_gain
let balance_gain = static_gain*(1 - $f_swing_1/$f_swing_0)
let second_pair_mv = 1000*$f_swing_1/2
let x1_step_mv = 1000*$input_0/2
set static_gain = "$&static_gain"
echo "static_gain = $&static_gain"
echo "seen_gain = $seen_gain_0"
echo "seen_ratio = $&seen_ratio"
echo "balance_gain = $&balance_gain"
echo "second_pair_mv = $&second_pair_mv"
echo "x1_step_mv = $&x1_step_mv"
echo "minus_drift_uv = $drift_1"
echo "tail_vsd_mv = $&headroom"
echo "out_cm_v = $&out_cm"
alterparam dv=$step
reset
dc vxp -1m 1m 1m
let stepped_gain = (v(outp)[2] - v(outn)[2] - v(outp)[0] + v(outn)[0])/2m
let headroom = 1000*(vdda[1] - v(xcore.tail)[1])
let supply_gain_pct = 100*(stepped_gain/$static_gain - 1)
echo "supply_step_v = $step"
echo "supply_gain_pct = $&supply_gain_pct"
echo "tail_vsd_stepped_mv = $&headroom"

* COMPARATOR BALANCE AT THE FOUND CODE
* Each measurement balances where the top plates equal g*f plus the comparator's offset. The offset
* must be the same in both, so that it cancels. The steps of 1 mV are centred on g*f with the
* comparator's nominal g of 3.25. The operating point with the comparator failed at slow_cold, so the
* run starts from zero with every floating node reset in cycle 0.
alterparam dv=0
alterparam tgt_on=1
alterparam part=4
alterparam s0m=$centre_minus_1
alterparam s0p=$centre_plus_1
reset
save fp fn topp topn cout
tran 1n 20.769u 0 5n uic
let f = v(fp) - v(fn)
let top = v(topp) - v(topn)
let at = 4.98*$tc
meas tran f_minus find f at=$&at
let at = 17.98*$tc
meas tran f_plus find f at=$&at
set balances = ( )
foreach start 5 18
  let low = -1
  let high = 1
  foreach step 0 1 2 3 4 5 6 7 8
    let at = ($start + $step - 0.02)*$tc
    meas tran top_now find top at=$&at
    let at = ($start + $step + 0.45)*$tc
    meas tran decided find v(cout) at=$&at
    if decided gt 0.6
      let low = top_now
    else
      if high eq 1
        let high = top_now
      end
    end
  end
  let balance = 500*(low + high)
  set balances = ( $balances "$&balance" )
end
let f_minus_mv = 1000*f_minus
let f_plus_mv = 1000*f_plus
echo "f_minus_mv = $&f_minus_mv"
echo "f_plus_mv = $&f_plus_mv"
let weight = ($balances[2] - $balances[1])/(f_plus_mv - f_minus_mv)
let offset_mv = ($balances[2] + $balances[1])/2
echo "balance_minus_mv = $balances[1]"
echo "balance_plus_mv = $balances[2]"
echo "second_pair_weight = $&weight"
echo "balance_offset_mv = $&offset_mv"

* FILTER COEFFICIENTS
alterparam part=3
reset
save topp topn outp outn fp fn x1p x1n x2p x2n o1p o1n o2p o2n hp hn hqp hqn cs2tp cs2tn cs2dp cs2dn cs2ap cs2an
tran 1n 31.538u 0 5n

* SAMPLES
let at = 11.9*$tc
meas tran r_1_a find v(topn) at=$&at
meas tran r_1_b find v(topp) at=$&at
let r_1 = r_1_a - r_1_b
let at = 37.9*$tc
meas tran r_3_a find v(topn) at=$&at
meas tran r_3_b find v(topp) at=$&at
let r_3 = r_3_a - r_3_b
let out = v(outp) - v(outn)
let at = 12.95*$tc
meas tran o1_1 find out at=$&at
let at = 25.95*$tc
meas tran o1_2 find out at=$&at
let at = 38.95*$tc
meas tran o1_3 find out at=$&at
let at = 13.95*$tc
meas tran o2_1 find out at=$&at
let at = 26.95*$tc
meas tran o2_2 find out at=$&at
let at = 39.95*$tc
meas tran o2_3 find out at=$&at
let at = 13.5*$tc
meas tran o2_1_release find out at=$&at
let f = v(fp) - v(fn)
let fcm = (v(fp) + v(fn))/2
let at = 14.9*$tc
meas tran f_1 find f at=$&at
meas tran fcm_1 find fcm at=$&at
let at = 25.9*$tc
meas tran f_1late find f at=$&at
let at = 38.95*$tc
meas tran x1p_v find v(x1p) at=$&at
meas tran x1n_v find v(x1n) at=$&at
let at = 39.45*$tc
meas tran x2p_v find v(x2p) at=$&at
meas tran x2n_v find v(x2n) at=$&at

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
let alpha = f_1/(-o2_1_release)
let hold_leak_pct = 100*(f_1 - f_1late)/f_1
let hold_cm_mv = 1000*(fcm_1 - 0.5)
let x1_offset_mv = 1000*((x1p_v + x1n_v)/2 - 0.5)
let x2_offset_mv = 1000*((x2p_v + x2n_v)/2 - 0.5)

* FLOATING NODES
* Lowest and highest level of every floating plate over the frames, amplifier off included
let node_min_v = vecmin(v(x1p))
let node_max_v = vecmax(v(x1p))
foreach node x1n x2p x2n o1p o1n o2p o2n hp hn hqp hqn cs2tp cs2tn cs2dp cs2dn cs2ap cs2an fp fn
  let low = vecmin(v($node))
  let high = vecmax(v($node))
  let node_min_v = low*(low lt node_min_v) + node_min_v*(low ge node_min_v)
  let node_max_v = high*(high gt node_max_v) + node_max_v*(high le node_max_v)
end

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
echo "hold_leak_pct = $&hold_leak_pct"
echo "hold_cm_mv = $&hold_cm_mv"
echo "x1_offset_mv = $&x1_offset_mv"
echo "x2_offset_mv = $&x2_offset_mv"
echo "node_min_v = $&node_min_v"
echo "node_max_v = $&node_max_v"
.endc
.end
