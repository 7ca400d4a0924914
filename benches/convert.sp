Bowsar conversion of -1/4 and +1/4 of full scale, from reset, trim loaded
.include ../char/models_tt.inc
.include ../cells/sar_dac.sp
.include ../cells/comparator.sp
.include ../cells/loop_switches.sp
.include ../cells/loop_core.sp
.include ../cells/bowsar.sp

.param vdd=1.2 vddd=1.2
.param bypass=1 trim_word=12
.include frame.inc

* Eight conversions at -1/4 FS (two of them warm-up), then sixteen at +1/4 FS
* CAL_DONE rises on the sixth clock edge after reset release in bypass, and the first conversion
* samples half a cycle later
.param t_done={t_release+6*period}
.param t_switch={t_done+98*period}
.param t_stop={t_done+313*period}
vinp inp_s 0 pwl(0 0.375 {t_switch} 0.375 {t_switch+20n} 0.625)
vinn inn_s 0 pwl(0 0.625 {t_switch} 0.625 {t_switch+20n} 0.375)
vdda vdda 0 {vdd}

.save v(clk) v(rst_n) v(cal_done) v(dout_valid) v(inp) v(inn) v(xdut.dac_trk)
+ v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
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
wrdata convert.dat cal_done dout_valid inp inn dac_trk dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
.endc
.end
