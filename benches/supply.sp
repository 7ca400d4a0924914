Bowsar mean code at zero input across a 60 mV step of the analog supply, trim loaded
.include ../char/models_tt.inc
.include ../cells/sar_dac.sp
.include ../cells/comparator.sp
.include ../cells/loop_switches.sp
.include ../cells/loop_core.sp
.include ../cells/bowsar.sp

.param vdd=1.2 vddd=1.2
.param bypass=1 trim_word=12
.include frame.inc

* Ten conversions before the step (two of them warm-up) and eight after it. The step goes up at the low
* supply corner and down elsewhere, so it stays inside 1.08 to 1.32 V.
.param vstep={vdd < 1.1 ? 0.06 : -0.06}
* CAL_DONE rises on the fourth clock edge after reset release in bypass, and the first conversion
* samples half a cycle later
.param t_done={t_release+4*period}
.param t_step={t_done+124*period}
.param t_stop={t_done+236*period}
vinp inp_s 0 0.5
vinn inn_s 0 0.5
vdda vdda 0 pwl(0 {vdd} {t_step} {vdd} {t_step+100n} {vdd+vstep})

.save v(clk) v(rst_n) v(cal_done) v(dout_valid) v(inp) v(inn) v(vdda) v(xdut.dac_trk)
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
wrdata supply.dat vdda cal_done dout_valid inp inn dac_trk dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
.endc
.end
