Bowsar analog supply and reference power at zero input, trim loaded
.include ../char/models_tt.inc
.include ../cells/sar_dac.sp
.include ../cells/comparator.sp
.include ../cells/loop_switches.sp
.include ../cells/loop_core.sp
.include ../cells/bowsar.sp

.param vdd=1.2 vddd=1.2
.param bypass=1 trim_word=12
.include frame.inc

* Two warm-up conversions, then six measured
* CAL_DONE rises on the sixth clock edge after reset release in bypass, and the first conversion
* samples half a cycle later
.param t_done={t_release+6*period}
.param t_from={t_done+2*13*period}
.param t_to={t_done+8*13*period}
.param t_stop={t_to+period}
.csparam t_from={t_from} t_to={t_to}
vinp inp_s 0 0.5
vinn inn_s 0 0.5
vdda vdda 0 {vdd}

.save v(vdda) v(vrefp) v(vcm) v(ibias) i(vdda) i(vrefp_src) i(vcm_src)
* 10 ns maximum step. With 50 ns ngspice stopped with 'timestep too small'
* on a falling clock edge.
.tran 10n {t_stop} 0 10n uic

.control
run
rusage
* Pin power: each source's current times the voltage at the pin, after the bench's 50 ohm
let p_vdda = -v(vdda)*i(vdda)
let p_vrefp = -v(vrefp)*i(vrefp_src)
let p_vcm = -v(vcm)*i(vcm_src)
let p_ibias = v(ibias)*1u
meas tran vdda_w avg p_vdda from=$&t_from to=$&t_to
meas tran vrefp_w avg p_vrefp from=$&t_from to=$&t_to
meas tran vcm_w avg p_vcm from=$&t_from to=$&t_to
meas tran ibias_w avg p_ibias from=$&t_from to=$&t_to
let analog_uw = (vdda_w + vrefp_w + vcm_w + ibias_w)*1e6
let vdda_uw = vdda_w*1e6
let vrefp_uw = vrefp_w*1e6
let vcm_uw = vcm_w*1e6
print analog_uw vdda_uw vrefp_uw vcm_uw
.endc
.end
