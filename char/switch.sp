Bowsar switch on-resistance table (W = 1 um, L = 0.13 um)
.include models_tt.inc

* DEVICES UNDER TEST
vdd vdd 0 1.2
vin in 0 0.5
vn dn in 10m
vp dp in 10m
vt dt in 10m
xn dn vdd in 0 sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xp dp 0 in vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtn dt vdd in 0 sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtp dt 0 in vdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

.control
set num_threads=1
echo "vin_V  ron_nmos_ohm  ron_pmos_ohm  ron_tgate_ohm"
foreach level 0 0.25 0.5 0.75 1.0
  alter vin dc = $level
  op
  let rn = 0.01/abs(i(vn))
  let rp = 0.01/abs(i(vp))
  let rt = 0.01/abs(i(vt))
  echo "$level  $&rn  $&rp  $&rt"
end
quit
.endc
.end
