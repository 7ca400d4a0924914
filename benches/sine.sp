Bowsar sine of 13 conversions a period, -3 dBFS, from reset, trim loaded
.include ../char/models_tt.inc
.include ../cells/sar_dac.sp
.include ../cells/comparator.sp
.include ../cells/loop_switches.sp
.include ../cells/loop_core.sp
.include ../cells/bowsar.sp

.param vdd=1.2 vddd=1.2
.param bypass=1 trim_word=13
.include frame.inc

* Two periods of 7.69 kHz in 26 conversions
* t_done lies a quarter period after the edge that raises CAL_DONE, so the sine starts 190 ns after the
* first conversion's track release. The first conversion samples mid-scale and the fourteenth 1.7 LSB
* under it, and every other input repeats from one period to the next.
.param t_done={t_release+6*period}
.param t_start={t_done+period/2}
.param t_stop={t_done+339*period}
.param amplitude=0.7071 conversions_per_period=13
.param frequency={1/(13*conversions_per_period*period)}
vinp inp_s 0 sin(0.5 {amplitude/2} {frequency} {t_start} 0 0)
vinn inn_s 0 sin(0.5 {-amplitude/2} {frequency} {t_start} 0 0)
vdda vdda 0 {vdd}

.save v(clk) v(rst_n) v(cal_done) v(dout_valid) v(inp) v(inn) v(xdut.dac_trk)
+ v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(xdut.fp) v(xdut.fn) v(trim_out4) v(trim_out3) v(trim_out2) v(trim_out1) v(trim_out0)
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
wrdata sine.dat cal_done dout_valid inp inn dac_trk fp fn trim_out4 trim_out3 trim_out2 trim_out1 trim_out0 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
.endc
.end
