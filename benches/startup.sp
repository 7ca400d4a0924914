Bowsar codes after the start-up search, from reset release at +1/4 of full scale
.include ../char/models_tt.inc
.include ../cells/sar_dac.sp
.include ../cells/comparator.sp
.include ../cells/loop_switches.sp
.include ../cells/loop_core.sp
.include ../cells/bowsar.sp

.param vdd=1.2 vddd=1.2
.param bypass=0 trim_word=0
.include frame.inc

* The search raises CAL_DONE on the 96th rising edge after reset release, and six conversions follow.
* The run ends one cycle after the sixth DOUT_VALID rises, so that its pulse can be read.
.param t_done={t_release+96*period}
.param t_stop={t_done+(12+5*13+1)*period}

* The search drives the comparator towards balance, as in the cal bench, which needs the tighter charge
* tolerance there
.option chgtol=3e-16
vinp inp_s 0 0.625
vinn inn_s 0 0.375
vdda vdda 0 {vdd}

.save v(clk) v(rst_n) v(cal_done) v(dout_valid) v(inp) v(inn) v(xdut.dac_trk) v(xdut.fp) v(xdut.fn)
+ v(trim_out4) v(trim_out3) v(trim_out2) v(trim_out1) v(trim_out0)
+ v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
* 10 ns maximum step, as in the convert bench
.tran 10n {t_stop} 0 10n uic

.control
set wr_singlescale
set wr_vecnames
run
rusage
linearize
let dac_trk = v(xdut.dac_trk)
let fp = v(xdut.fp)
let fn = v(xdut.fn)
wrdata startup.dat clk rst_n cal_done dout_valid inp inn dac_trk fp fn trim_out4 trim_out3 trim_out2 trim_out1 trim_out0
+ dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
.endc
.end
