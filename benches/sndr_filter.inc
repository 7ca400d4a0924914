* Loop filter, its switches and a DAC stand-in for the sndr bench's block runs
.param code=12 part=1
.param tc=769.23n tr=100p
.param dlsb=3.90625m delta={4*dlsb}
.param r1=8m r3=-12m sign=1
.func bit(k) {floor(code/2**k) - 2*floor(code/2**(k+1))}
* The floating plates need a DC path for the operating point. 10 TOhm moves them by under 50 uV
* over the run.
.option rshunt=1e13 noinit

* LOOP FILTER
* The instances come first in every deck of the sndr bench, so that each run draws the same mismatch
* for them from the same seed.
xcore vdda 0 ibias amp_en t4 t3 t2 t1 t0 vcm s1on s2on outp outn x1p x1n o1p o1n x2p x2n o2p o2n
+ cs1p cs1n cs2ap cs2an cs2tp cs2tn cs2dp cs2dn cs2bp cs2bn hp hn hqp hqn tp tn fp fn ccp ccn loop_core
xswitches vdda 0 vcm vrefp vrefn topp topn fp fn amp_en sel1 sel2 dump1 dump2 cal_open vg_rst hold_con
+ hold_trk cal_tie tgt_step tgt_neg s1on s2on outp outn x1p x1n o1p o1n x2p x2n o2p o2n
+ cs1p cs1n cs2ap cs2an cs2tp cs2tn cs2dp cs2dn cs2bp cs2bn hp hn hqp hqn tp tn ccp ccn loop_switches

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vrefp vrefp_src 0 1.0
rrefp vrefp_src vrefp 50
crefp vrefp 0 1n
vrefn vrefn_src 0 0
rrefn vrefn_src vrefn 50
crefn vrefn 0 1n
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

* COMPARATOR SECOND PAIR
cgfp fp 0 60f
cgfn fn 0 60f

.if (part == 1)
* STATIC LINES
* Every line is a plain source that the control script alters, starting as in a calibration decision
* (amplifier on in integrator 1, Ci1 off the outputs, straight hold caps on the outputs). X1 and the
* top plates sit on VCM through sources that also serve as noise inputs. Raising rxp and rxn lets X1 go,
* on 10 GOhm to VCM. The probes read the voltage across each Ci1, which holds u1, and load nothing.
vxp x1p xtp 0 ac 0
vxn x1n xtn 0
rxp xtp vcm 1
rxn xtn vcm 1
eprobep statep 0 o1p x1p 1
eproben staten 0 o1n x1n 1
vtop topp vcm 0 ac 0
vton topn vcm 0
vamp_en amp_en 0 {vdd}
vsel1 sel1 0 {vdd}
vsel2 sel2 0 0
vdump1 dump1 0 {vdd}
vdump2 dump2 0 0
vcal_open cal_open 0 {vdd}
vvg_rst vg_rst 0 0
vhold_con hold_con 0 {vdd}
vhold_trk hold_trk 0 {vdd}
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
* CALIBRATION MEASUREMENTS, CLOSED UP
* The -delta measurement runs C1 to C4 from cycle 1 and decides at the start of cycle 5. The +delta
* measurement follows at once from cycle 5, where the sequencer would first finish the -delta
* conversion, and decides at the start of cycle 9. Every line moves as the sequencer drives it.
vbotp botp_src 0 pwl(0 {0.5+delta/2} {2.5*tc} {0.5+delta/2} {2.5*tc+tr} 0.5
+ {6.5*tc} 0.5 {6.5*tc+tr} {0.5+delta/2} {7.5*tc} {0.5+delta/2} {7.5*tc+tr} 0.5)
vbotn botn_src 0 pwl(0 {0.5-delta/2} {2.5*tc} {0.5-delta/2} {2.5*tc+tr} 0.5
+ {6.5*tc} 0.5 {6.5*tc+tr} {0.5-delta/2} {7.5*tc} {0.5-delta/2} {7.5*tc+tr} 0.5)
vamp_en amp_en 0 pwl(0 0 {1*tc} 0 {1*tc+tr} {vdd})
vsel1 sel1 0 pwl(0 0 {1*tc} 0 {1*tc+tr} {vdd})
vsel2 sel2 0 0
vcal_open cal_open 0 pwl(0 0 {1*tc} 0 {1*tc+tr} {vdd})
vhold_con hold_con 0 pwl(0 0 {1*tc} 0 {1*tc+tr} {vdd})
vdump2 dump2 0 0
vvg_rst vg_rst 0 pwl(0 {vdd} {2*tc} {vdd} {2*tc+tr} 0 {5*tc} 0 {5*tc+tr} {vdd} {6*tc} {vdd} {6*tc+tr} 0)
vhold_trk hold_trk 0 pwl(0 {vdd} {2*tc} {vdd} {2*tc+tr} 0 {5*tc} 0 {5*tc+tr} {vdd} {6*tc} {vdd} {6*tc+tr} 0)
vcal_tie cal_tie 0 pwl(0 0 {1*tc} 0 {1*tc+tr} {vdd} {3*tc} {vdd} {3*tc+tr} 0
+ {5*tc} 0 {5*tc+tr} {vdd} {7*tc} {vdd} {7*tc+tr} 0)
vdump1 dump1 0 pwl(0 0 {3*tc} 0 {3*tc+tr} {vdd} {5*tc} {vdd} {5*tc+tr} 0 {7*tc} 0 {7*tc+tr} {vdd})
vtgt_step tgt_step 0 pwl(0 0 {3*tc} 0 {3*tc+tr} {vdd} {5*tc} {vdd} {5*tc+tr} 0 {7*tc} 0 {7*tc+tr} {vdd})
vtgt_neg tgt_neg 0 pwl(0 0 {1*tc} 0 {1*tc+tr} {vdd} {5*tc} {vdd} {5*tc+tr} 0)
vtop_rst top_rst 0 pwl(0 {vdd} {2*tc} {vdd} {2*tc+tr} 0 {3.5*tc} 0 {3.5*tc+tr} {vdd} {4*tc} {vdd} {4*tc+tr} 0
+ {5*tc} 0 {5*tc+tr} {vdd} {6*tc} {vdd} {6*tc+tr} 0 {7.5*tc} 0 {7.5*tc+tr} {vdd} {8*tc} {vdd} {8*tc+tr} 0)
.endif

.if (part == 3)
* CONVERSION FRAMES, CLOSED UP
* Clear cycle 1, then frames of four cycles from cycles 2, 6 and 10: the top plates are reset in the
* first half of the frame's first cycle and take the residue from its falling edge, integrator 1 runs
* in the second cycle and integrator 2 in the third, with the hold tracking in its first half, and the
* amplifier is off in the fourth. The nine decision cycles of a conversion are left out, because the
* filter only holds its state through them. sign reverses the residues for the second run.
vbotp botp_src 0 pwl(0 0.5
+ {2.5*tc} 0.5 {2.5*tc+tr} {0.5-sign*r1/2} {6.2*tc} {0.5-sign*r1/2} {6.2*tc+tr} 0.5
+ {10.5*tc} 0.5 {10.5*tc+tr} {0.5-sign*r3/2})
vbotn botn_src 0 pwl(0 0.5
+ {2.5*tc} 0.5 {2.5*tc+tr} {0.5+sign*r1/2} {6.2*tc} {0.5+sign*r1/2} {6.2*tc+tr} 0.5
+ {10.5*tc} 0.5 {10.5*tc+tr} {0.5+sign*r3/2})
vamp_en amp_en 0 pwl(0 0
+ {1*tc} 0 {1*tc+tr} {vdd} {2*tc} {vdd} {2*tc+tr} 0
+ {3*tc} 0 {3*tc+tr} {vdd} {5*tc} {vdd} {5*tc+tr} 0
+ {7*tc} 0 {7*tc+tr} {vdd} {9*tc} {vdd} {9*tc+tr} 0
+ {11*tc} 0 {11*tc+tr} {vdd} {13*tc} {vdd} {13*tc+tr} 0)
vsel1 sel1 0 pwl(0 0
+ {1*tc} 0 {1*tc+tr} {vdd} {2*tc} {vdd} {2*tc+tr} 0
+ {3*tc} 0 {3*tc+tr} {vdd} {4*tc} {vdd} {4*tc+tr} 0
+ {7*tc} 0 {7*tc+tr} {vdd} {8*tc} {vdd} {8*tc+tr} 0
+ {11*tc} 0 {11*tc+tr} {vdd} {12*tc} {vdd} {12*tc+tr} 0)
vsel2 sel2 0 pwl(0 0
+ {1*tc} 0 {1*tc+tr} {vdd} {2*tc} {vdd} {2*tc+tr} 0
+ {4*tc} 0 {4*tc+tr} {vdd} {5*tc} {vdd} {5*tc+tr} 0
+ {8*tc} 0 {8*tc+tr} {vdd} {9*tc} {vdd} {9*tc+tr} 0
+ {12*tc} 0 {12*tc+tr} {vdd} {13*tc} {vdd} {13*tc+tr} 0)
vdump1 dump1 0 pwl(0 0
+ {3*tc} 0 {3*tc+tr} {vdd} {4*tc} {vdd} {4*tc+tr} 0
+ {7*tc} 0 {7*tc+tr} {vdd} {8*tc} {vdd} {8*tc+tr} 0
+ {11*tc} 0 {11*tc+tr} {vdd} {12*tc} {vdd} {12*tc+tr} 0)
vdump2 dump2 0 pwl(0 0
+ {4*tc} 0 {4*tc+tr} {vdd} {5*tc} {vdd} {5*tc+tr} 0
+ {8*tc} 0 {8*tc+tr} {vdd} {9*tc} {vdd} {9*tc+tr} 0
+ {12*tc} 0 {12*tc+tr} {vdd} {13*tc} {vdd} {13*tc+tr} 0)
vvg_rst vg_rst 0 pwl(0 {vdd} {2*tc} {vdd} {2*tc+tr} 0)
vhold_con hold_con 0 pwl(0 0
+ {1*tc} 0 {1*tc+tr} {vdd} {1.5*tc} {vdd} {1.5*tc+tr} 0
+ {4*tc} 0 {4*tc+tr} {vdd} {4.5*tc} {vdd} {4.5*tc+tr} 0
+ {8*tc} 0 {8*tc+tr} {vdd} {8.5*tc} {vdd} {8.5*tc+tr} 0
+ {12*tc} 0 {12*tc+tr} {vdd} {12.5*tc} {vdd} {12.5*tc+tr} 0)
vhold_trk hold_trk 0 pwl(0 {vdd} {1.5*tc} {vdd} {1.5*tc+tr} 0
+ {4*tc} 0 {4*tc+tr} {vdd} {4.5*tc} {vdd} {4.5*tc+tr} 0
+ {8*tc} 0 {8*tc+tr} {vdd} {8.5*tc} {vdd} {8.5*tc+tr} 0
+ {12*tc} 0 {12*tc+tr} {vdd} {12.5*tc} {vdd} {12.5*tc+tr} 0)
vcal_tie cal_tie 0 0
vcal_open cal_open 0 0
vtgt_step tgt_step 0 0
vtgt_neg tgt_neg 0 0
vtop_rst top_rst 0 pwl(0 {vdd} {2.4*tc} {vdd} {2.4*tc+tr} 0
+ {6*tc} 0 {6*tc+tr} {vdd} {6.4*tc} {vdd} {6.4*tc+tr} 0
+ {10*tc} 0 {10*tc+tr} {vdd} {10.4*tc} {vdd} {10.4*tc+tr} 0)
.endif
