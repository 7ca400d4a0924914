Bowsar noise shaping: conversions off a code centre and the second pair's weight, from reset, trim loaded
.include ../char/models_tt.inc
.include ../cells/sar_dac.sp
.include ../cells/comparator.sp
.include ../cells/loop_switches.sp
.include ../cells/loop_core.sp
.include ../cells/bowsar.sp

.param vdd=1.2 vddd=1.2
.param bypass=1 trim_word=12 weight_run=0 drive=0
.include frame.inc

* Two warm-up conversions at -1/4 FS, then ten at 0.37 LSB above +1/4 FS, where the loop's states
* move from one conversion to the next. The weight run stays at -1/4 FS, a code centre.
.param t_done={t_release+6*period}
.param t_switch={t_done+(26+200*weight_run)*period}
.param t_stop={t_done+157*period}
.param shift={0.37*2/512}
vinp inp_s 0 pwl(0 0.375 {t_switch} 0.375 {t_switch+20n} {0.625+shift/2})
vinn inn_s 0 pwl(0 0.625 {t_switch} 0.625 {t_switch+20n} {0.375-shift/2})
vdda vdda 0 {vdd}

.if (weight_run == 1)
* SECOND PAIR'S WEIGHT
* A later analysis drives the amplifier outputs from here through 1 kOhm and turns the drive over in
* every conversion, so that the hold takes f of alternating sign, about 0.87 times the drive. Four
* conversions then balance f on their top plates. The drive keeps g*f near 30 mV, because the main pair
* compresses well before 100 mV and a larger step reads g high.
vdrp drive_p vcm pulse({drive/2} {-drive/2} {t_done+6*period} 1n 1n {13*period-1n} {26*period})
vdrn drive_n vcm pulse({-drive/2} {drive/2} {t_done+6*period} 1n 1n {13*period-1n} {26*period})
rdrp xdut.outp drive_p 1k
rdrn xdut.outn drive_n 1k
.endif
.csparam t_weight={t_done+53*period}

.save v(clk) v(rst_n) v(cal_done) v(dout_valid) v(inp) v(inn) v(xdut.dac_trk)
+ v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(xdut.topp) v(xdut.topn) v(xdut.outp) v(xdut.outn) v(xdut.fp) v(xdut.fn) v(xdut.sel1) v(xdut.hold_con)
* 10 ns maximum step. With 50 ns ngspice stopped with 'timestep too small'
* on a falling clock edge.
.tran 10n {t_stop} 0 10n uic

.control
set wr_singlescale
set wr_vecnames
run
rusage
linearize
let dac_trk = v(xdut.dac_trk)
let topp = v(xdut.topp)
let topn = v(xdut.topn)
let outp = v(xdut.outp)
let outn = v(xdut.outn)
let fp = v(xdut.fp)
let fn = v(xdut.fn)
let sel1 = v(xdut.sel1)
let hold_con = v(xdut.hold_con)
wrdata shaping.dat cal_done dout_valid inp inn dac_trk dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ topp topn outp outn fp fn sel1 hold_con

alterparam weight_run=1
alterparam drive=0.012
reset
tran 10n $&t_weight 0 10n uic
rusage
linearize
let dac_trk = v(xdut.dac_trk)
let topp = v(xdut.topp)
let topn = v(xdut.topn)
let outp = v(xdut.outp)
let outn = v(xdut.outn)
let fp = v(xdut.fp)
let fn = v(xdut.fn)
let sel1 = v(xdut.sel1)
let hold_con = v(xdut.hold_con)
wrdata weight.dat cal_done dout_valid inp inn dac_trk dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ topp topn outp outn fp fn sel1 hold_con
.endc
.end
