Bowsar mean code at zero input across a 60 mV step of the analog supply, trim loaded, and the loop amplifier's gain across the same step
.include ../char/models_tt.inc
.include ../cells/sar_dac.sp
.include ../cells/comparator.sp
.include ../cells/loop_switches.sp
.include ../cells/loop_core.sp
.include ../cells/bowsar.sp

.param vdd=1.2 vddd=1.2
.param bypass=1 trim_word=12 measure=0
.include frame.inc

* Ten conversions before the step (two of them warm-up) and eight after it. The step goes up at the low
* supply corner and down elsewhere, so it stays inside 1.08 to 1.32 V.
.param vstep={vdd < 1.1 ? 0.06 : -0.06}
* CAL_DONE rises on the sixth clock edge after reset release in bypass, and the first conversion
* samples half a cycle later
.param t_done={t_release+6*period}
.param t_step={t_done+124*period}
.param t_stop={t_done+236*period}
vinp inp_s 0 0.5
vinn inn_s 0 0.5

.if (measure == 0)
vdda vdda 0 pwl(0 {vdd} {t_step} {vdd} {t_step+100n} {vdd+vstep})

.else
* OPEN-LOOP GAIN
* In the second analysis the clock stops after the falling edge of cycle 10 of the first conversion,
* which leaves the amplifier on with integrator 1 selected and X1 on Cs1 alone. X1 is driven from here
* by 1 mV and then -1 mV differential before the supply step and again after it.
.param t_drive={t_clock+20*period}
.param t_gain_step={t_drive+2u}
vdda vdda 0 pwl(0 {vdd} {t_gain_step} {vdd} {t_gain_step+100n} {vdd+vstep})
vxp x1p_drive vcm pwl(0 0 {t_drive} 0 {t_drive+1n} 0.5m {t_drive+1u} 0.5m {t_drive+1u+1n} -0.5m
+ {t_drive+2u} -0.5m {t_drive+2u+1n} 0 {t_drive+2.5u} 0 {t_drive+2.5u+1n} 0.5m {t_drive+3.5u} 0.5m
+ {t_drive+3.5u+1n} -0.5m)
vxn x1n_drive vcm pwl(0 0 {t_drive} 0 {t_drive+1n} -0.5m {t_drive+1u} -0.5m {t_drive+1u+1n} 0.5m
+ {t_drive+2u} 0.5m {t_drive+2u+1n} 0 {t_drive+2.5u} 0 {t_drive+2.5u+1n} -0.5m {t_drive+3.5u} -0.5m
+ {t_drive+3.5u+1n} 0.5m)
rxp xdut.x1p x1p_drive 1k
rxn xdut.x1n x1n_drive 1k
.endif

.save v(clk) v(rst_n) v(cal_done) v(dout_valid) v(inp) v(inn) v(vdda) v(xdut.dac_trk)
+ v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(xdut.outp) v(xdut.outn) v(xdut.x1p) v(xdut.x1n) v(xdut.amp_en) v(xdut.sel1) v(xdut.sel2)
+ v(xdut.trim4) v(xdut.trim3) v(xdut.trim2) v(xdut.trim1) v(xdut.trim0)
* A 50 ns maximum step stopped the run at slow_cold with "timestep too small" at 80.1 us, on a falling
* clock edge in a decision cycle. 10 ns only tightens the simulation.
.tran 10n {t_stop} 0 10n uic

.control
set wr_singlescale
set wr_vecnames
run
rusage

* Clock of the first analysis, for the second one that stops after 20 pulses
let high = vecmax(v(clk))/2
meas tran edge1 when v(clk)=high rise=1
meas tran edge2 when v(clk)=high rise=2
let clock_period = edge2 - edge1
let clock_delay = edge1 - 0.5e-9
let clock_width = clock_period/2 - 1e-9
let clock_high = 2*high
let clock_end = clock_delay + 20*clock_period + 4.6e-6
set clock = ( "$&clock_high" "$&clock_delay" "$&clock_width" "$&clock_period" "$&clock_end" )
linearize
let dac_trk = v(xdut.dac_trk)
wrdata supply.dat vdda cal_done dout_valid inp inn dac_trk dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0

* The converter's own amplifier at the loaded code across the same supply step
alterparam measure=1
reset
alter @vclk[pulse] = [ 0 $clock[1] $clock[2] 1e-9 1e-9 $clock[3] $clock[4] 20 ]
tran 10n $clock[5] 0 10n uic
linearize
let outp = v(xdut.outp)
let outn = v(xdut.outn)
let x1p = v(xdut.x1p)
let x1n = v(xdut.x1n)
let amp_en = v(xdut.amp_en)
let sel1 = v(xdut.sel1)
let sel2 = v(xdut.sel2)
let trim4 = v(xdut.trim4)
let trim3 = v(xdut.trim3)
let trim2 = v(xdut.trim2)
let trim1 = v(xdut.trim1)
let trim0 = v(xdut.trim0)
wrdata supply_gain.dat clk vdda outp outn x1p x1n amp_en sel1 sel2 trim4 trim3 trim2 trim1 trim0
rusage
.endc
.end
