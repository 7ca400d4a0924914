Loop amplifier open-loop differential gain at one trim code, integrator 1 selected
.include ../char/models_tt.inc
.include ../cells/loop_core.sp

.param vdd=1.2
.param trim_code=12
.func bit(k) {floor(trim_code/2**k) - 2*floor(trim_code/2**(k+1))}

* SUPPLIES AND BIAS
vdda vdda 0 {vdd}
vcm vcm 0 0.5
ibias 0 ibias 1u
ribias ibias 0 10meg
cibias ibias 0 1p

* CONTROL
ven amp_en 0 {vdd}
vs1 s1on 0 {vdd}
vs2 s2on 0 0
vt4 t4 0 {vdd*bit(4)}
vt3 t3 0 {vdd*bit(3)}
vt2 t2 0 {vdd*bit(2)}
vt1 t1 0 {vdd*bit(1)}
vt0 t0 0 {vdd*bit(0)}

* INPUT
* X1P is swept by +-1 mV around VCM, X1N stays at VCM
vxp x1p vcm 0
vxn x1n vcm 0

* Ci1 and the hold caps on the outputs as in the second half of a conversion, idle plates on VCM
xcore vdda 0 ibias amp_en t4 t3 t2 t1 t0 vcm s1on s2on outp outn x1p x1n outn outp vcm vcm vcm vcm
+ vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm outp outn vcm vcm vcm vcm vcm vcm vcm vcm loop_core

.control
set num_threads=1
dc vxp -1m 1m 1m
let out = v(outp) - v(outn)
let amp_gain = (out[2] - out[0])/2m
let out_cm = (v(outp)[1] + v(outn)[1])/2
let tail_current_ua = -1e6*i(vdda)[1]
echo "amp_gain = $&amp_gain"
echo "out_cm_v = $&out_cm"
echo "supply_current_ua = $&tail_current_ua"
.endc
.end
