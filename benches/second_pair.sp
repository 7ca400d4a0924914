Second pair's weight on the hold network, with the comparator firing as in conversion
.include ../char/models_tt.inc
.include ../cells/comparator.sp
.include ../cells/loop_core.sp
.include ../cells/loop_switches.sp

.param tc=769.23n td=1n tb=6n tr=100p
.param res=8m
.param cpl=0 cmi=0 stpp=6m stpm=6m
.func lev(centre, step, k) {centre + (k - 5)*step}
* The floating plates need a DC path. The run starts from uic, because the operating point of
* the latch with its tails off does not converge, and the first frame's clear cycle sets every node.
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

* CLOCK
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n {tc/2-1n} {tc})
rclk clk_src clk 50
cw_cko cko 0 20f  $ route to the sequencer bridge
cw_out out 0 5f

* DAC STAND-IN
* 19.6 pF a side. The bottom plates carry the residue that the loop integrates, then one
* level for each of the nine decisions, stepping after the falling edges as the SAR does.
xdacp topp botp cap_cmim w=114.3u l=114.3u
xdacn topn botn cap_cmim w=114.3u l=114.3u
cw_topp topp 0 60f  $ top-plate route
cw_topn topn 0 60f  $ top-plate route
xrstp topp top_rst vcm 0 sg13_lv_nmos w=8u l=0.13u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xrstn topn top_rst vcm 0 sg13_lv_nmos w=8u l=0.13u as=2.4p ad=2.4p ps=16.6u pd=16.6u

* CONTROL LINES
* Two frames of 15 cycles, one for each sign of the residue. Cycle 0 of a frame clears the
* loop, cycles 2 to 4 stand for cycles 10 to 12 of a conversion and cycles 5 to 14 for
* cycles 0 to 9 of the next one, so the comparator fires on the rising edges of cycles 6 to 14.
vcal_open cal_open 0 0
vcal_tie cal_tie 0 0
vtgt_step tgt_step 0 0
vtgt_neg tgt_neg 0 0
vvg_rst vg_rst_src 0 pwl(0 0
+ {0*tc+td} 0 {0*tc+td+tr} {vdd} {1*tc+td} {vdd} {1*tc+td+tr} 0
+ {15*tc+td} 0 {15*tc+td+tr} {vdd} {16*tc+td} {vdd} {16*tc+td+tr} 0)
rvg_rst vg_rst_src vg_rst 200
vamp_en amp_en_src 0 pwl(0 0
+ {0*tc+td} 0 {0*tc+td+tr} {vdd} {1*tc+td} {vdd} {1*tc+td+tr} 0
+ {2*tc+td} 0 {2*tc+td+tr} {vdd} {4*tc+td} {vdd} {4*tc+td+tr} 0
+ {15*tc+td} 0 {15*tc+td+tr} {vdd} {16*tc+td} {vdd} {16*tc+td+tr} 0
+ {17*tc+td} 0 {17*tc+td+tr} {vdd} {19*tc+td} {vdd} {19*tc+td+tr} 0)
ramp_en amp_en_src amp_en 200
vsel1 sel1_src 0 pwl(0 0
+ {0*tc+td} 0 {0*tc+td+tr} {vdd} {1*tc+td} {vdd} {1*tc+td+tr} 0
+ {2*tc+td} 0 {2*tc+td+tr} {vdd} {3*tc+td} {vdd} {3*tc+td+tr} 0
+ {15*tc+td} 0 {15*tc+td+tr} {vdd} {16*tc+td} {vdd} {16*tc+td+tr} 0
+ {17*tc+td} 0 {17*tc+td+tr} {vdd} {18*tc+td} {vdd} {18*tc+td+tr} 0)
rsel1 sel1_src sel1 200
vsel2 sel2_src 0 pwl(0 0
+ {0*tc+td} 0 {0*tc+td+tr} {vdd} {1*tc+td} {vdd} {1*tc+td+tr} 0
+ {3*tc+td} 0 {3*tc+td+tr} {vdd} {4*tc+td} {vdd} {4*tc+td+tr} 0
+ {15*tc+td} 0 {15*tc+td+tr} {vdd} {16*tc+td} {vdd} {16*tc+td+tr} 0
+ {18*tc+td} 0 {18*tc+td+tr} {vdd} {19*tc+td} {vdd} {19*tc+td+tr} 0)
rsel2 sel2_src sel2 200
vdump1 dump1_src 0 pwl(0 0
+ {2*tc+td} 0 {2*tc+td+tr} {vdd} {3*tc+td} {vdd} {3*tc+td+tr} 0
+ {17*tc+td} 0 {17*tc+td+tr} {vdd} {18*tc+td} {vdd} {18*tc+td+tr} 0)
rdump1 dump1_src dump1 200
vdump2 dump2_src 0 pwl(0 0
+ {3*tc+td} 0 {3*tc+td+tr} {vdd} {4*tc+td} {vdd} {4*tc+td+tr} 0
+ {18*tc+td} 0 {18*tc+td+tr} {vdd} {19*tc+td} {vdd} {19*tc+td+tr} 0)
rdump2 dump2_src dump2 200
vhold_con hold_con_src 0 pwl(0 0
+ {0*tc+td} 0 {0*tc+td+tr} {vdd} {0.5*tc+td} {vdd} {0.5*tc+td+tr} 0
+ {3*tc+td} 0 {3*tc+td+tr} {vdd} {3.5*tc+td} {vdd} {3.5*tc+td+tr} 0
+ {15*tc+td} 0 {15*tc+td+tr} {vdd} {15.5*tc+td} {vdd} {15.5*tc+td+tr} 0
+ {18*tc+td} 0 {18*tc+td+tr} {vdd} {18.5*tc+td} {vdd} {18.5*tc+td+tr} 0)
rhold_con hold_con_src hold_con 200
vhold_trk hold_trk_src 0 pwl(0 0
+ {0*tc+td} 0 {0*tc+td+tr} {vdd} {0.5*tc+td} {vdd} {0.5*tc+td+tr} 0
+ {3*tc+td} 0 {3*tc+td+tr} {vdd} {3.5*tc+td} {vdd} {3.5*tc+td+tr} 0
+ {15*tc+td} 0 {15*tc+td+tr} {vdd} {15.5*tc+td} {vdd} {15.5*tc+td+tr} 0
+ {18*tc+td} 0 {18*tc+td+tr} {vdd} {18.5*tc+td} {vdd} {18.5*tc+td+tr} 0)
rhold_trk hold_trk_src hold_trk 200
vtop_rst top_rst_src 0 pwl(0 0
+ {0*tc+td} 0 {0*tc+td+tr} {vdd} {1.5*tc+td} {vdd} {1.5*tc+td+tr} 0
+ {5*tc+td} 0 {5*tc+td+tr} {vdd} {5.5*tc+td} {vdd} {5.5*tc+td+tr} 0
+ {15*tc+td} 0 {15*tc+td+tr} {vdd} {16.5*tc+td} {vdd} {16.5*tc+td+tr} 0
+ {20*tc+td} 0 {20*tc+td+tr} {vdd} {20.5*tc+td} {vdd} {20.5*tc+td+tr} 0)
rtop_rst top_rst_src top_rst 200
vcmp_en cmp_en_src 0 pwl(0 0
+ {5.5*tc+td} 0 {5.5*tc+td+tr} {vdd} {14.5*tc+td} {vdd} {14.5*tc+td+tr} 0
+ {20.5*tc+td} 0 {20.5*tc+td+tr} {vdd} {29.5*tc+td} {vdd} {29.5*tc+td+tr} 0)
rcmp_en cmp_en_src cmp_en 200

vbotp botp_src 0 pwl(0 0.5
+ {1.5*tc+tb} 0.5 {1.5*tc+tb+tr} {0.5-res/2}
+ {5*tc+tb} {0.5-res/2} {5*tc+tb+tr} 0.5
+ {5.5*tc+tb} 0.5 {5.5*tc+tb+tr} {0.5-lev(cpl,stpp,1)/2}
+ {6.5*tc+tb} {0.5-lev(cpl,stpp,1)/2} {6.5*tc+tb+tr} {0.5-lev(cpl,stpp,2)/2}
+ {7.5*tc+tb} {0.5-lev(cpl,stpp,2)/2} {7.5*tc+tb+tr} {0.5-lev(cpl,stpp,3)/2}
+ {8.5*tc+tb} {0.5-lev(cpl,stpp,3)/2} {8.5*tc+tb+tr} {0.5-lev(cpl,stpp,4)/2}
+ {9.5*tc+tb} {0.5-lev(cpl,stpp,4)/2} {9.5*tc+tb+tr} {0.5-lev(cpl,stpp,5)/2}
+ {10.5*tc+tb} {0.5-lev(cpl,stpp,5)/2} {10.5*tc+tb+tr} {0.5-lev(cpl,stpp,6)/2}
+ {11.5*tc+tb} {0.5-lev(cpl,stpp,6)/2} {11.5*tc+tb+tr} {0.5-lev(cpl,stpp,7)/2}
+ {12.5*tc+tb} {0.5-lev(cpl,stpp,7)/2} {12.5*tc+tb+tr} {0.5-lev(cpl,stpp,8)/2}
+ {13.5*tc+tb} {0.5-lev(cpl,stpp,8)/2} {13.5*tc+tb+tr} {0.5-lev(cpl,stpp,9)/2}
+ {15*tc+tb} {0.5-lev(cpl,stpp,9)/2} {15*tc+tb+tr} 0.5
+ {16.5*tc+tb} 0.5 {16.5*tc+tb+tr} {0.5--res/2}
+ {20*tc+tb} {0.5--res/2} {20*tc+tb+tr} 0.5
+ {20.5*tc+tb} 0.5 {20.5*tc+tb+tr} {0.5-lev(cmi,stpm,1)/2}
+ {21.5*tc+tb} {0.5-lev(cmi,stpm,1)/2} {21.5*tc+tb+tr} {0.5-lev(cmi,stpm,2)/2}
+ {22.5*tc+tb} {0.5-lev(cmi,stpm,2)/2} {22.5*tc+tb+tr} {0.5-lev(cmi,stpm,3)/2}
+ {23.5*tc+tb} {0.5-lev(cmi,stpm,3)/2} {23.5*tc+tb+tr} {0.5-lev(cmi,stpm,4)/2}
+ {24.5*tc+tb} {0.5-lev(cmi,stpm,4)/2} {24.5*tc+tb+tr} {0.5-lev(cmi,stpm,5)/2}
+ {25.5*tc+tb} {0.5-lev(cmi,stpm,5)/2} {25.5*tc+tb+tr} {0.5-lev(cmi,stpm,6)/2}
+ {26.5*tc+tb} {0.5-lev(cmi,stpm,6)/2} {26.5*tc+tb+tr} {0.5-lev(cmi,stpm,7)/2}
+ {27.5*tc+tb} {0.5-lev(cmi,stpm,7)/2} {27.5*tc+tb+tr} {0.5-lev(cmi,stpm,8)/2}
+ {28.5*tc+tb} {0.5-lev(cmi,stpm,8)/2} {28.5*tc+tb+tr} {0.5-lev(cmi,stpm,9)/2}
+ {30*tc+tb} {0.5-lev(cmi,stpm,9)/2} {30*tc+tb+tr} 0.5)
rbotp botp_src botp 50
vbotn botn_src 0 pwl(0 0.5
+ {1.5*tc+tb} 0.5 {1.5*tc+tb+tr} {0.5+res/2}
+ {5*tc+tb} {0.5+res/2} {5*tc+tb+tr} 0.5
+ {5.5*tc+tb} 0.5 {5.5*tc+tb+tr} {0.5+lev(cpl,stpp,1)/2}
+ {6.5*tc+tb} {0.5+lev(cpl,stpp,1)/2} {6.5*tc+tb+tr} {0.5+lev(cpl,stpp,2)/2}
+ {7.5*tc+tb} {0.5+lev(cpl,stpp,2)/2} {7.5*tc+tb+tr} {0.5+lev(cpl,stpp,3)/2}
+ {8.5*tc+tb} {0.5+lev(cpl,stpp,3)/2} {8.5*tc+tb+tr} {0.5+lev(cpl,stpp,4)/2}
+ {9.5*tc+tb} {0.5+lev(cpl,stpp,4)/2} {9.5*tc+tb+tr} {0.5+lev(cpl,stpp,5)/2}
+ {10.5*tc+tb} {0.5+lev(cpl,stpp,5)/2} {10.5*tc+tb+tr} {0.5+lev(cpl,stpp,6)/2}
+ {11.5*tc+tb} {0.5+lev(cpl,stpp,6)/2} {11.5*tc+tb+tr} {0.5+lev(cpl,stpp,7)/2}
+ {12.5*tc+tb} {0.5+lev(cpl,stpp,7)/2} {12.5*tc+tb+tr} {0.5+lev(cpl,stpp,8)/2}
+ {13.5*tc+tb} {0.5+lev(cpl,stpp,8)/2} {13.5*tc+tb+tr} {0.5+lev(cpl,stpp,9)/2}
+ {15*tc+tb} {0.5+lev(cpl,stpp,9)/2} {15*tc+tb+tr} 0.5
+ {16.5*tc+tb} 0.5 {16.5*tc+tb+tr} {0.5+-res/2}
+ {20*tc+tb} {0.5+-res/2} {20*tc+tb+tr} 0.5
+ {20.5*tc+tb} 0.5 {20.5*tc+tb+tr} {0.5+lev(cmi,stpm,1)/2}
+ {21.5*tc+tb} {0.5+lev(cmi,stpm,1)/2} {21.5*tc+tb+tr} {0.5+lev(cmi,stpm,2)/2}
+ {22.5*tc+tb} {0.5+lev(cmi,stpm,2)/2} {22.5*tc+tb+tr} {0.5+lev(cmi,stpm,3)/2}
+ {23.5*tc+tb} {0.5+lev(cmi,stpm,3)/2} {23.5*tc+tb+tr} {0.5+lev(cmi,stpm,4)/2}
+ {24.5*tc+tb} {0.5+lev(cmi,stpm,4)/2} {24.5*tc+tb+tr} {0.5+lev(cmi,stpm,5)/2}
+ {25.5*tc+tb} {0.5+lev(cmi,stpm,5)/2} {25.5*tc+tb+tr} {0.5+lev(cmi,stpm,6)/2}
+ {26.5*tc+tb} {0.5+lev(cmi,stpm,6)/2} {26.5*tc+tb+tr} {0.5+lev(cmi,stpm,7)/2}
+ {27.5*tc+tb} {0.5+lev(cmi,stpm,7)/2} {27.5*tc+tb+tr} {0.5+lev(cmi,stpm,8)/2}
+ {28.5*tc+tb} {0.5+lev(cmi,stpm,8)/2} {28.5*tc+tb+tr} {0.5+lev(cmi,stpm,9)/2}
+ {30*tc+tb} {0.5+lev(cmi,stpm,9)/2} {30*tc+tb+tr} 0.5)
rbotn botn_src botn 50

* BLOCKS
xcmp vdda 0 clk cko cmp_en topp topn fp fn out comparator
xcore vdda 0 ibias amp_en t4 t3 t2 t1 t0 vcm s1on s2on outp outn x1p x1n o1p o1n x2p x2n o2p o2n
+ cs1p cs1n cs2ap cs2an cs2tp cs2tn cs2dp cs2dn cs2bp cs2bn hp hn hqp hqn tp tn fp fn ccp ccn loop_core
xswitches vdda 0 vcm vrefp vrefn topp topn fp fn amp_en sel1 sel2 dump1 dump2 cal_open vg_rst hold_con
+ hold_trk cal_tie tgt_step tgt_neg s1on s2on outp outn x1p x1n o1p o1n x2p x2n o2p o2n
+ cs1p cs1n cs2ap cs2an cs2tp cs2tn cs2dp cs2dn cs2bp cs2bn hp hn hqp hqn tp tn ccp ccn loop_switches

.control
set num_threads=1
save out topp topn fp fn outp outn vcm

* THRESHOLD SEARCH
* Each run lays nine main-pair levels around the threshold of each frame. A bracketed threshold
* narrows the next run's steps six times, and one that is not bracketed moves the levels by eight steps.
* The last bracket of each frame is kept. The threshold moves by up to about 0.2 mV with the decisions
* that went before it, so a finer search would not be more exact.
set cpl = 0
set cmi = 0
set stpp = 6e-3
set stpm = 6e-3
set found0 = 0
set found1 = 0
repeat 3
  alterparam cpl = $cpl
  alterparam cmi = $cmi
  alterparam stpp = $stpp
  alterparam stpm = $stpm
  reset
  tran 0.1n 23u 0 2n uic

  * DECISIONS
  * Main and second-pair inputs 2 ns before each firing edge, the latched output before the next falling edge
  let tc = 769.23e-9
  let d = v(topn) - v(topp)
  let f = v(fp) - v(fn)
  let main = vector(18)
  let second = vector(18)
  let decision = vector(18)
  let k = 0
  while k < 18
    let at = (6*floor(k/9) + 6 + k)*tc - 2e-9
    meas tran level find d at=$&at
    meas tran held find f at=$&at
    let at = at + 0.45*tc
    meas tran latched find v(out) at=$&at
    let main[k] = level
    let second[k] = held
    let decision[k] = latched gt 0.6
    let k = k + 1
  end

  * BRACKETS
  let centre = vector(2)
  let step = vector(2)
  let centre[0] = $cpl
  let centre[1] = $cmi
  let step[0] = $stpp
  let step[1] = $stpm
  let frame = 0
  while frame < 2
    let first = 9*frame
    let zeros = floor(9.5 - 9*mean(decision[first, first + 8]))
    let flips = 0
    let k = first
    while k < first + 8
      let flips = flips + abs(decision[k + 1] - decision[k])
      let k = k + 1
    end
    if zeros eq 0
      let centre[frame] = centre[frame] - 8*step[frame]
    else
      if zeros eq 9
        let centre[frame] = centre[frame] + 8*step[frame]
      else
        let low = first + zeros - 1
        let threshold = (main[low] + main[low + 1])/2
        let weight_f = (second[low] + second[low + 1])/2
        let monotone = flips eq 1
        let width = abs(main[low + 1] - main[low])
        if frame eq 0
          set found0 = 1
          set threshold0 = "$&threshold"
          set weight_f0 = "$&weight_f"
          set monotone0 = "$&monotone"
          set width0 = "$&width"
        else
          set found1 = 1
          set threshold1 = "$&threshold"
          set weight_f1 = "$&weight_f"
          set monotone1 = "$&monotone"
          set width1 = "$&width"
        end
        let centre[frame] = centre[frame] + (zeros - 4.5)*step[frame]
        let step[frame] = step[frame]/6
      end
    end
    let frame = frame + 1
  end
  let next = centre[0]
  set cpl = "$&next"
  let next = centre[1]
  set cmi = "$&next"
  let next = step[0]
  set stpp = "$&next"
  let next = step[1]
  set stpm = "$&next"
end

* WEIGHT
* out is 1 when d + g*f exceeds the main pair's offset, so the two thresholds give g and the offset
let search_ok = $found0*$found1
if search_ok eq 0
  echo "search_ok = 0"
  quit 1
end
let threshold = vector(2)
let weight_f = vector(2)
let threshold[0] = $threshold0
let threshold[1] = $threshold1
let weight_f[0] = $weight_f0
let weight_f[1] = $weight_f1
let search_ok = $monotone0*$monotone1
let g = -(threshold[0] - threshold[1])/(weight_f[0] - weight_f[1])
let offset_mv = 1000*(threshold[0] + g*weight_f[0])
let resolution_uv = 1e6*max($width0, $width1)

* HOLD ATTENUATION
* u2 just before the release on the falling edge of cycle 11, f just before the first decision
let u = v(outn) - v(outp)
let at = 3.5*tc - 5e-9
meas tran u2_plus find u at=$&at
let at = 18.5*tc - 5e-9
meas tran u2_minus find u at=$&at
let at = 6*tc - 2e-9
meas tran f_plus find f at=$&at
let at = 21*tc - 2e-9
meas tran f_minus find f at=$&at
let alpha = (f_plus - f_minus)/(u2_plus - u2_minus)
let g_alpha = g*alpha

* COMMON MODE OF FP AND FN
* Against VCM from the first firing edge to the end of the last decision cycle, both frames
let cm = 1000*((v(fp) + v(fn))/2 - v(vcm))
let from = 6*tc - 2e-9
let to = 15*tc
meas tran cm_high_plus max cm from=$&from to=$&to
meas tran cm_low_plus min cm from=$&from to=$&to
let from = 21*tc - 2e-9
let to = 30*tc - 2e-9
meas tran cm_high_minus max cm from=$&from to=$&to
meas tran cm_low_minus min cm from=$&from to=$&to
let cm_rise_mv = max(cm_high_plus, cm_high_minus)
let cm_fall_mv = min(cm_low_plus, cm_low_minus)
let cm_excursion_mv = max(cm_rise_mv, -cm_fall_mv)
meas tran cm_before find cm at=$&from

* DRIFT OF F OVER THE DECISIONS
let drift_plus = 100*(second[8] - second[0])/second[0]
let drift_minus = 100*(second[17] - second[9])/second[9]
let f_drift_pct = max(abs(drift_plus), abs(drift_minus))

let f_plus_mv = 1000*f_plus
let f_minus_mv = 1000*f_minus
let threshold_plus_mv = 1000*threshold[0]
let threshold_minus_mv = 1000*threshold[1]
echo "search_ok = $&search_ok"
echo "f_plus_mv = $&f_plus_mv"
echo "f_minus_mv = $&f_minus_mv"
echo "threshold_plus_mv = $&threshold_plus_mv"
echo "threshold_minus_mv = $&threshold_minus_mv"
echo "resolution_uv = $&resolution_uv"
echo "g = $&g"
echo "offset_mv = $&offset_mv"
echo "alpha = $&alpha"
echo "g_alpha = $&g_alpha"
echo "cm_rise_mv = $&cm_rise_mv"
echo "cm_fall_mv = $&cm_fall_mv"
echo "cm_excursion_mv = $&cm_excursion_mv"
echo "cm_before_mv = $&cm_before"
echo "f_drift_pct = $&f_drift_pct"
.endc
.end
