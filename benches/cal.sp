Bowsar gain-trim search from reset, then the converter's own loop amplifier at the found and fixed codes
.include ../char/models_tt.inc
.include ../cells/sar_dac.sp
.include ../cells/comparator.sp
.include ../cells/loop_switches.sp
.include ../cells/loop_core.sp
.include ../cells/bowsar.sp

.param vdd=1.2 vddd=1.2
.param bypass=0 trim_word=0 measure=0
.include frame.inc

* The search must end within 120 cycles of reset release, so the run stops at 125, or about one clock
* period after CAL_DONE rises: cal_done_late crosses 0.6 V 0.6 to 0.8 us after CAL_DONE over the corners'
* supplies, and nothing after that enters a figure. The node must be saved for the stop to see it.
.param t_stop={t_release+125*period}
rlate cal_done cal_done_late 1meg
clate cal_done_late 0 1p

* The search drives the comparator towards balance, so many of its decisions start near metastability.
* Through such a slow regeneration, at latch nodes of under 1 fC, a 1e-15 C charge tolerance let the
* step reach about 0.7 of the latch's growth time constant, and Newton diverged at the next step
* (mismatch draw 1 at tt, 49.34 us). A tolerance of 3e-16 C keeps those steps shorter in this bench.
.option chgtol=3e-16
vinp inp_s 0 0.5
vinn inn_s 0 0.5
vdda vdda 0 {vdd}

.if (measure == 1)
* OPEN-LOOP GAIN
* In the later analyses the trim word is loaded through the bypass path and the clock stops after the
* falling edge of cycle 10 of the first conversion, which leaves the amplifier on with integrator 1
* selected and X1 on Cs1 alone. X1 is then driven from here, 1 mV and then -1 mV differential, from
* t_drive, which the control section sets.
.param t_drive=10u
vxp x1p_drive vcm pwl(0 0 {t_drive} 0 {t_drive+1n} 0.5m {t_drive+1u} 0.5m {t_drive+1u+1n} -0.5m)
vxn x1n_drive vcm pwl(0 0 {t_drive} 0 {t_drive+1n} -0.5m {t_drive+1u} -0.5m {t_drive+1u+1n} 0.5m)
rxp xdut.x1p x1p_drive 1k
rxn xdut.x1n x1n_drive 1k
.endif

.save v(clk) v(rst_n) v(cal_done) v(cal_done_late) v(xdut.cmp_en) v(xdut.fp) v(xdut.fn) v(xdut.topp) v(xdut.topn)
+ v(trim_out4) v(trim_out3) v(trim_out2) v(trim_out1) v(trim_out0) v(xdut.outp) v(xdut.outn)
+ v(xdut.x1p) v(xdut.x1n) v(xdut.hold_trk) v(xdut.tgt_neg) v(xdut.amp_en) v(xdut.sel1) v(xdut.sel2)
+ v(xdut.trim4) v(xdut.trim3) v(xdut.trim2) v(xdut.trim1) v(xdut.trim0)
* 10 ns maximum step. With 50 ns ngspice stopped with 'timestep too small'
* on a falling clock edge.
.tran 10n {t_stop} 0 10n uic

.control
set wr_singlescale
set wr_vecnames
stop when v(cal_done_late) > 0.6
run
delete all
rusage

* Clock of the first analysis, for the later ones, which stop it after cycle 10 of the first conversion:
* the pulses before reset release and 16 more
let high = vecmax(v(clk))/2
meas tran edge1 when v(clk)=high rise=1
meas tran edge2 when v(clk)=high rise=2
meas tran release when v(rst_n)=high rise=1
let clock_period = edge2 - edge1
let clock_delay = edge1 - 0.5e-9
let pulses = floor((release - clock_delay)/clock_period) + 17
let drive_start = clock_delay + pulses*clock_period
let clock_end = drive_start + 2.5e-6
let clock_width = clock_period/2 - 1e-9
let clock_high = 2*high
set clock = ( "$&clock_high" "$&clock_delay" "$&clock_width" "$&clock_period" "$&pulses" "$&drive_start" "$&clock_end" )
linearize
let high = vecmax(v(clk))/2
let cmp_en = v(xdut.cmp_en)
let fp = v(xdut.fp)
let fn = v(xdut.fn)
let topp = v(xdut.topp)
let topn = v(xdut.topn)
let outp = v(xdut.outp)
let outn = v(xdut.outn)
let x1p = v(xdut.x1p)
let x1n = v(xdut.x1n)
let hold_trk = v(xdut.hold_trk)
let tgt_neg = v(xdut.tgt_neg)
let trim4 = v(xdut.trim4)
let trim3 = v(xdut.trim3)
let trim2 = v(xdut.trim2)
let trim1 = v(xdut.trim1)
let trim0 = v(xdut.trim0)
wrdata cal.dat clk rst_n cal_done cmp_en fp fn topp topn trim_out4 trim_out3 trim_out2 trim_out1 trim_out0
+ outp outn x1p x1n hold_trk tgt_neg trim4 trim3 trim2 trim1 trim0

* Code in use at the end of the search, and the code of its last trial, which has its lowest bit set
let last = length(trim_out0) - 1
let found = 16*(trim_out4[last] gt high) + 8*(trim_out3[last] gt high) + 4*(trim_out2[last] gt high)
let found = found + 2*(trim_out1[last] gt high) + (trim_out0[last] gt high)
let trial = 2*floor(found/2) + 1

* The converter's own amplifier, with the mismatch of the search, at the found code, the last trial,
* the nominal code 12 and both ends
set codes = ( "$&found" )
if trial ne found
  set codes = ( $codes "$&trial" )
end
if (found ne 12) and (trial ne 12)
  set codes = ( $codes 12 )
end
if found ne 0
  set codes = ( $codes 0 )
end
if (found ne 31) and (trial ne 31)
  set codes = ( $codes 31 )
end
alterparam measure=1
alterparam bypass=1
foreach code $codes
  alterparam trim_word=$code
  alterparam t_drive=$clock[6]
  reset
  alter @vclk[pulse] = [ 0 $clock[1] $clock[2] 1e-9 1e-9 $clock[3] $clock[4] $clock[5] ]
  tran 10n $clock[7] 0 10n uic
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
  wrdata gain_{$code}.dat clk outp outn x1p x1n amp_en sel1 sel2 trim4 trim3 trim2 trim1 trim0
end
rusage
.endc
.end
