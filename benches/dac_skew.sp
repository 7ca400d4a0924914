Bowsar DAC start and end of tracking with TRK and RST skewed by 3 ns either way
.include ../char/models_tt.inc
.include ../cells/sar_dac.sp

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vrefp refp_src 0 1.0
rrefp refp_src vrefp 50
crefp vrefp 0 1n
vrefn vrefn 0 0
vcm vcm_src 0 0.5
rvcm vcm_src vcm 50
ccm vcm 0 1n

* INPUT
* -0.99 V differential through 1 kOhm a side, as in the settling bench
vinp inp_src 0 0.005
rinp inp_src inp 1k
vinn inn_src 0 0.995
rinn inn_src inn 1k

* CONTROL LINES
* Code 384 rests on the plates before tracking. TRK is high from 100 ns to
* 485 ns and RST falls at 485 ns, each moved by its own lag. RST is also
* low from 50 ns until tracking starts, so the start is skewed like the end.
* B7 falls at 485 ns and leaves code 256.
.param trk_lag=0 rst_lag=0
vtrk trk_src 0 pwl(0 0 {100n+trk_lag} 0 {100.1n+trk_lag} {vdd} {485n+trk_lag} {vdd} {485.1n+trk_lag} 0)
vrst rst_src 0 pwl(0 {vdd} 50n {vdd} 50.1n 0 {100n+rst_lag} 0 {100.1n+rst_lag} {vdd} {485n+rst_lag} {vdd} {485.1n+rst_lag} 0)
vb8 b8 0 {vdd}
vb7 b7_src 0 pwl(0 {vdd} 485n {vdd} 485.1n 0)
rtrk trk_src trk 100
rrst rst_src rst 100
rb7 b7_src b7 100

xdac vdda 0 vrefp vrefn vcm inp inn topp topn trk rst b8 b7 0 0 0 0 0 0 0 sar_dac

* TOP-PLATE LOADS
cfiltp topp vcm 0.8p
cfiltn topn vcm 0.8p
ccmpp topp 0 60f
ccmpn topn 0 60f

.control
set num_threads=1
let lsb = 0.950*2/512
let tops = vector(3)
let order_ok = 1

* CASES
* 0: both lines on time, 1: TRK 3 ns early, 2: RST 3 ns early
let case = 0
while case < 3
  if case = 0
    alterparam trk_lag = 0
    alterparam rst_lag = 0
  end
  if case = 1
    alterparam trk_lag = -3n
    alterparam rst_lag = 0
  end
  if case = 2
    alterparam trk_lag = 0
    alterparam rst_lag = -3n
  end
  reset
  save vdda topp topn xdac.rst_g xdac.tgn xdac.tgp xdac.xb8.x xdac.xb7.x xdac.xb7.y xdac.xb0.y
  tran 20p 900n 0 1n
  meas tran supply find v(vdda) at=10n
  let gate_high = supply - 0.2

  * START OF TRACKING
  * Every reference switch must be off before either half of the
  * transmission gates turns on. Off is the VREFP pmos gates of B8 and B7
  * above 0.9 V and the VREFN nmos gate of B0 below 0.3 V. On is the gates'
  * nmos line above 0.3 V or their pmos line below 0.9 V.
  meas tran s_x8 when v(xdac.xb8.x)=0.9 rise=1
  meas tran s_x7 when v(xdac.xb7.x)=0.9 rise=1
  meas tran s_y0 when v(xdac.xb0.y)=0.3 fall=1
  meas tran s_tgn when v(xdac.tgn)=0.3 rise=1
  meas tran s_tgp when v(xdac.tgp)=0.9 fall=1
  let start_lead_ps = 1e12*(min(s_tgn, s_tgp) - max(max(s_x8, s_x7), s_y0))

  * END OF TRACKING
  * The top switch must be off (rst_g below 0.6 V, 0.1 V above VCM) before
  * either gate line has moved 0.2 V, and both gate lines must be off before
  * any reference switch comes within 0.3 V of conduction, the lightest bit
  * (B0) first.
  meas tran e_top when v(xdac.rst_g)=0.6 fall=1 td=400n
  meas tran e_tgn when v(xdac.tgn)=$&gate_high fall=1 td=400n
  meas tran e_tgp when v(xdac.tgp)=0.2 rise=1 td=400n
  meas tran e_tgn_off when v(xdac.tgn)=0.3 fall=1 td=400n
  meas tran e_tgp_off when v(xdac.tgp)=0.9 rise=1 td=400n
  meas tran e_x8 when v(xdac.xb8.x)=0.7 fall=1 td=400n
  meas tran e_y7 when v(xdac.xb7.y)=0.3 rise=1 td=400n
  meas tran e_y0 when v(xdac.xb0.y)=0.3 rise=1 td=400n
  let top_lead_ps = 1e12*(min(e_tgn, e_tgp) - e_top)
  let gate_lead_ps = 1e12*(min(min(e_x8, e_y7), e_y0) - max(e_tgn_off, e_tgp_off))

  * SAMPLED LEVEL
  * Code 256 on the plates, against the case with both lines on time
  let top_diff = v(topp) - v(topn)
  meas tran top_end find top_diff at=880n
  let tops[case] = top_end
  let shift_lsb = abs(top_end - tops[0])/lsb

  echo "case $&case"
  echo "tracking_start_reference_lead_ps = $&start_lead_ps"
  echo "tracking_end_top_switch_lead_ps = $&top_lead_ps"
  echo "tracking_end_gate_lead_ps = $&gate_lead_ps"
  echo "sampled_shift_lsb = $&shift_lsb"
  if start_lead_ps < 0 or top_lead_ps < 0 or gate_lead_ps < 0
    let order_ok = 0
  end
  let case = case + 1
end
echo "release_order_ok = $&order_ok (expect 1)"
quit
.endc
.end
