Bowsar recovery from an input beyond full scale, from reset, trim loaded
.include ../char/models_tt.inc
.include ../cells/sar_dac.sp
.include ../cells/comparator.sp
.include ../cells/loop_switches.sp
.include ../cells/loop_core.sp
.include ../cells/bowsar.sp

.param vdd=1.2 vddd=1.2
.param bypass=1 trim_word=13
.include frame.inc

* Four conversions at mid-scale, five at 1.25 times full scale, then eleven at +1/4 FS
* Each step falls six cycles ahead of the next conversion's tracking. At 1.25 FS INP sits 75 mV under
* VDDA and INN 125 mV under VSSA, which the input switches' junctions take without conducting.
.param t_done={t_release+6*period}
.param t_over={t_done+46*period}
.param t_back={t_done+111*period}
.param t_stop={t_done+261*period}
.param over=1.25 back=0.25
vinp inp_s 0 pwl(0 0.5 {t_over} 0.5 {t_over+20n} {0.5+over/2} {t_back} {0.5+over/2} {t_back+20n} {0.5+back/2})
vinn inn_s 0 pwl(0 0.5 {t_over} 0.5 {t_over+20n} {0.5-over/2} {t_back} {0.5-over/2} {t_back+20n} {0.5-back/2})
vdda vdda 0 {vdd}

.save v(clk) v(rst_n) v(cal_done) v(dout_valid) v(inp) v(inn) v(xdut.dac_trk)
+ v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(xdut.topp) v(xdut.topn) v(xdut.outp) v(xdut.outn) v(xdut.fp) v(xdut.fn)
* 10 ns maximum step, as in the convert bench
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
wrdata overrange.dat cal_done dout_valid inp inn dac_trk topp topn outp outn fp fn dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
.endc
.end
