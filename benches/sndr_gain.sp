Loop amplifier open-loop gain at every trim code, integrator 1 selected, for the sndr bench
.include ../char/models_tt.inc
.include ../cells/loop_core.sp

.param vdd=1.2

* LOOP FILTER
* The instance comes first, as in the other decks of the sndr bench, so that it draws the same mismatch.
* Ci1 and the hold caps on the outputs as in the second half of a conversion, idle plates on VCM
xcore vdda 0 ibias amp_en t4 t3 t2 t1 t0 vcm s1on s2on outp outn x1p x1n outn outp vcm vcm vcm vcm
+ vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm outp outn vcm vcm vcm vcm vcm vcm vcm vcm loop_core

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

* TRIM CODE FROM A SWEPT LEVEL
* The bits follow the level on vcode, so one DC sweep steps through every code.
vcode vcode 0 0
bt4 t4 0 v={vdd}*(floor((v(vcode) + 0.5)/16) - 2*floor((v(vcode) + 0.5)/32))
bt3 t3 0 v={vdd}*(floor((v(vcode) + 0.5)/8) - 2*floor((v(vcode) + 0.5)/16))
bt2 t2 0 v={vdd}*(floor((v(vcode) + 0.5)/4) - 2*floor((v(vcode) + 0.5)/8))
bt1 t1 0 v={vdd}*(floor((v(vcode) + 0.5)/2) - 2*floor((v(vcode) + 0.5)/4))
bt0 t0 0 v={vdd}*(floor(v(vcode) + 0.5) - 2*floor((v(vcode) + 0.5)/2))

* INPUT
vxp x1p vcm 0
vxn x1n vcm 0

.control
set num_threads=1
* Both inputs at each code before the next, so that every point starts from a near neighbour
dc vxp -1m 1m 2m vcode 0 31 1
let out = v(outp) - v(outn)
let index = 0
repeat 32
  let gain = (out[2*index + 1] - out[2*index])/2m
  echo "gain_code_$&index = $&gain"
  let index = index + 1
end
.endc
.end
