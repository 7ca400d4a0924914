Bowsar gain-trim search from reset, then the loop amplifier alone at the found and nominal codes
.include ../char/models_tt.inc
.include ../cells/sar_dac.sp
.include ../cells/comparator.sp
.include ../cells/loop_switches.sp
.include ../cells/loop_core.sp
.include ../cells/bowsar.sp

.param vdd=1.2 vddd=1.2
.param bypass=0 trim_word=0
.include frame.inc

* The search must end within 120 cycles of reset release, so the run stops at 125
.param t_stop={t_release+125*period}
vinp inp_s 0 0.5
vinn inn_s 0 0.5
vdda vdda 0 {vdd}

* AMPLIFIER ALONE
* A second loop_core with Ci1 and the hold caps on its outputs, as in the second half of a
* conversion. Its trim code is set after the search, and its input steps from +1 mV to -1 mV.
.param trim_code=12 amp_step=1u
.func bit(k) {floor(trim_code/2**k) - 2*floor(trim_code/2**(k+1))}
vat4 at4 0 {vdd*bit(4)}
vat3 at3 0 {vdd*bit(3)}
vat2 at2 0 {vdd*bit(2)}
vat1 at1 0 {vdd*bit(1)}
vat0 at0 0 {vdd*bit(0)}
vaen aen 0 {vdd}
vas1 as1 0 {vdd}
vas2 as2 0 0
iaib 0 aib 1u
raib aib 0 10meg
caib aib 0 1p
vaxp ax1p vcm pwl(0 1m {amp_step} 1m {amp_step+1n} -1m)
vaxn ax1n vcm 0
xamp vdda vssa aib aen at4 at3 at2 at1 at0 vcm as1 as2 aoutp aoutn ax1p ax1n aoutn aoutp vcm vcm vcm vcm
+ vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm aoutp aoutn aoutn aoutp vcm vcm vcm vcm vcm vcm loop_core

.save v(clk) v(rst_n) v(cal_done) v(xdut.cmp_en) v(xdut.fp) v(xdut.fn) v(xdut.topp) v(xdut.topn)
+ v(trim_out4) v(trim_out3) v(trim_out2) v(trim_out1) v(trim_out0) v(aoutp) v(aoutn)
* 10 ns maximum step. With 50 ns ngspice stopped with 'timestep too small'
* on a falling clock edge.
.tran 10n {t_stop} 0 10n uic

.control
set wr_singlescale
set wr_vecnames
run
rusage
linearize
let cmp_en = v(xdut.cmp_en)
let fp = v(xdut.fp)
let fn = v(xdut.fn)
let topp = v(xdut.topp)
let topn = v(xdut.topn)
wrdata cal.dat clk rst_n cal_done cmp_en fp fn topp topn trim_out4 trim_out3 trim_out2 trim_out1 trim_out0

* Code in use at the end of the run
let last = length(trim_out0) - 1
let found = 16*(trim_out4[last] gt 0.5) + 8*(trim_out3[last] gt 0.5) + 4*(trim_out2[last] gt 0.5)
let found = found + 2*(trim_out1[last] gt 0.5) + (trim_out0[last] gt 0.5)

* Gain at the found code, then at the nominal code 12. The converter stays in reset meanwhile.
alterparam trim_code = $&found
reset
tran 10n 2u 0 50n uic
let amp_out = v(aoutp) - v(aoutn)
meas tran out_high find amp_out at=0.9u
meas tran out_low find amp_out at=1.9u
let amp_gain_found = (out_high - out_low)/2m
let gain_error_pct = 100*abs(amp_gain_found/8 - 1)
print amp_gain_found gain_error_pct
alterparam trim_code = 12
reset
tran 10n 2u 0 50n uic
let amp_out = v(aoutp) - v(aoutn)
meas tran nominal_high find amp_out at=0.9u
meas tran nominal_low find amp_out at=1.9u
let amp_gain_nominal = (nominal_high - nominal_low)/2m
let untrimmed_error_pct = 100*(amp_gain_nominal/8 - 1)
print amp_gain_nominal untrimmed_error_pct
.endc
.end
