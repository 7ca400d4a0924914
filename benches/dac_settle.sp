Bowsar DAC settling after a full-scale track and the two largest bit updates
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
* -0.99 V differential through 1 kOhm a side. Before tracking the MSB bottom
* plates rest on the opposite references, so tracking starts with a 1 V step.
vinp inp_src 0 0.005
rinp inp_src inp 1k
vinn inn_src 0 0.995
rinn inn_src inn 1k

* CONTROL LINES
* Code 384 rests on the plates until tracking runs from 100 ns to 485 ns.
* RST, TRK and B7 then fall on one edge, leaving code 256, and at 2000 ns
* the MSB falls as B7 rises. At 3500 ns RST rises as the MSB returns.
vtrk trk_src 0 pwl(0 0 100n 0 100.1n {vdd} 485n {vdd} 485.1n 0)
vrst rst_src 0 pwl(0 {vdd} 485n {vdd} 485.1n 0 3500n 0 3500.1n {vdd})
vb8 b8_src 0 pwl(0 {vdd} 2000n {vdd} 2000.1n 0 3500n 0 3500.1n {vdd})
vb7 b7_src 0 pwl(0 {vdd} 485n {vdd} 485.1n 0 2000n 0 2000.1n {vdd})
rtrk trk_src trk 100
rrst rst_src rst 100
rb8 b8_src b8 100
rb7 b7_src b7 100

xdac vdda 0 vrefp vrefn vcm inp inn topp topn trk rst b8 b7 0 0 0 0 0 0 0 sar_dac

* TOP-PLATE LOADS
cfiltp topp vcm 0.8p
cfiltn topn vcm 0.8p
ccmpp topp 0 60f
ccmpn topn 0 60f

.control
set num_threads=1
save rst b8 topp topn inp_src inn_src xdac.rst_g xdac.tgn xdac.tgp xdac.xb8.x xdac.xb7.y xdac.botp8 xdac.botn8
tran 100p 3520n 0 2n
let lsb = 0.950*2/512
let top = v(topp) - v(topn)

* TRACKING
* Bottom plates of the MSB against the input sources just before release.
let track = (v(xdac.botp8) - v(xdac.botn8)) - (v(inp_src) - v(inn_src))
meas tran track_err find track at=484n
let track_lsb = abs(track_err)*0.950/lsb
echo "track_error_lsb = $&track_lsb"

* The top plates must be back on VCM as well. A full-scale step kicks one of
* them well above VCM, where the top switch is weakest.
meas tran track_top find top at=484n
let track_top_lsb = abs(track_top)/lsb
echo "track_top_error_lsb = $&track_top_lsb"

* ORDERING
* The top switch must be off before the transmission gates open and before
* any reference switch closes. The reference switches count as closing when
* their gates come within 0.3 V of conduction: the MSB's pmos to VREFP and
* the VREFN nmos of B7, which fell on the same edge.
meas tran t_top trig v(rst) val=0.6 fall=1 targ v(xdac.rst_g) val=0.6 fall=1
meas tran t_tg trig v(rst) val=0.6 fall=1 targ v(xdac.tgn) val=0.6 fall=1
meas tran t_ref8 trig v(rst) val=0.6 fall=1 targ v(xdac.xb8.x) val=0.7 fall=1
meas tran t_ref7 trig v(rst) val=0.6 fall=1 targ v(xdac.xb7.y) val=0.3 rise=1
let lead_tg_ps = 1e12*(t_tg - t_top)
let lead_ref_ps = 1e12*(min(t_ref8, t_ref7) - t_top)
echo "top_switch_lead_on_tgate_ps = $&lead_tg_ps"
echo "top_switch_lead_on_reference_ps = $&lead_ref_ps"

* The top switch and a bit raised with RST must both wait 1 ns after the
* edge. The top switch counts as closed with rst_g at 0.8 V, within 0.3 V
* of VCM plus a threshold, and the MSB's bottom plates count as moved at 10 mV.
meas tran t_close trig v(rst) val=0.6 rise=1 targ v(xdac.rst_g) val=0.8 td=3400n rise=1
meas tran t_movep trig v(rst) val=0.6 rise=1 targ v(xdac.botp8) val=0.01 td=3400n rise=1
meas tran t_moven trig v(rst) val=0.6 rise=1 targ v(xdac.botn8) val=0.99 td=3400n fall=1
let close_ns = 1e9*t_close
let move_ns = 1e9*min(t_movep, t_moven)
echo "top_switch_close_after_rst_rise_ns = $&close_ns (at least 1)"
echo "bit_move_after_rst_rise_ns = $&move_ns (at least 1)"

* BIT UPDATES
meas tran v1 find top at=870n
meas tran v1_end find top at=1990n
meas tran v2 find top at=2385n
meas tran v2_end find top at=3490n
let settle1 = abs(v1 - v1_end)/lsb
let settle2 = abs(v2 - v2_end)/lsb
echo "settle_first_code_lsb = $&settle1"
echo "settle_msb_update_lsb = $&settle2"
quit
.endc
.end
