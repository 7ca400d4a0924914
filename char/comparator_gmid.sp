Bowsar gm/ID table of the comparator input pmos (W = 1 um, VSD = 0.3 V)
.include models_tt.inc

* DEVICES UNDER TEST
vsg s 0 0.4
vd1 s d1 0.3
xp1 d1 0 s s sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
vd2 s d2 0.3
xp2 d2 0 s s sg13_lv_pmos w=1u l=0.26u as=0.3p ad=0.3p ps=2.6u pd=2.6u
vd3 s d3 0.3
xp3 d3 0 s s sg13_lv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u

.control
set num_threads=1
dc vsg 0.15 0.8 0.01
let id1 = abs(i(vd1))
let id2 = abs(i(vd2))
let id3 = abs(i(vd3))
let gmid1 = deriv(ln(id1), v(s))
let gmid2 = deriv(ln(id2), v(s))
let gmid3 = deriv(ln(id3), v(s))
let vg = v(s)
echo "vsg_V  id_uA_per_um(L=0.13u) gm/ID  id(L=0.26u) gm/ID  id(L=0.5u) gm/ID"
let k = 0
while k < length(vg) - 1
  let r0 = vg[k]
  let r1 = 1e6*id1[k]
  let r2 = gmid1[k]
  let r3 = 1e6*id2[k]
  let r4 = gmid2[k]
  let r5 = 1e6*id3[k]
  let r6 = gmid3[k]
  echo "$&r0  $&r1 $&r2  $&r3 $&r4  $&r5 $&r6"
  let k = k + 5
end
quit
.endc
.end
