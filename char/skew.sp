* Skewed driver table: slow close, fast open, and the power-gate turn-off delay
.include models_tt.inc

.param vsup=1.2
vdd vdd 0 {vsup}
vin in 0 pulse(0 {vsup} 1n 100p 100p 10n 20n)

.subckt skew_inv a y vdd wn=1u wp=0.3u lp=0.13u
xn y a 0 0 sg13_lv_nmos w={wn} l=0.13u as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)}
xp y a vdd vdd sg13_lv_pmos w={wp} l={lp} as={wp*0.3u} ad={wp*0.3u} ps={2*(wp+0.3u)} pd={2*(wp+0.3u)}
.ends

* WEAK PMOS LENGTH INTO 10 FF AND 30 FF, AND THE JOIN DRIVER INTO 5 FF
xa1 in a1 vdd skew_inv lp=0.13u
ca1 a1 0 10f
xa2 in a2 vdd skew_inv lp=0.5u
ca2 a2 0 10f
xa3 in a3 vdd skew_inv lp=1u
ca3 a3 0 10f
xa4 in a4 vdd skew_inv lp=2u
ca4 a4 0 10f
xa5 in a5 vdd skew_inv lp=4u
ca5 a5 0 5f
xb1 in b1 vdd skew_inv lp=0.13u
cb1 b1 0 30f
xb2 in b2 vdd skew_inv lp=0.5u
cb2 b2 0 30f
xb3 in b3 vdd skew_inv lp=1u
cb3 b3 0 30f
xb4 in b4 vdd skew_inv lp=2u
cb4 b4 0 30f

* POWER GATE
* Slow ENB into a high-threshold stage that drives 25 fF of TAILON gates
xe1 in enb vdd skew_inv wn=1u wp=0.3u lp=2u
xe2 enb tailon vdd skew_inv wn=0.3u wp=1.2u
ce tailon 0 25f

.control
set num_threads=1
tran 5p 20n 0 20p
echo "node  open_ps  close_ps"
foreach n a1 a2 a3 a4 a5 b1 b2 b3 b4
meas tran topen trig v(in) val=0.6 rise=1 targ v($n) val=0.9 fall=1
meas tran tclose trig v(in) val=0.6 fall=1 targ v($n) val=0.9 rise=1
let o = topen*1e12
let c = tclose*1e12
echo "$n $&o $&c"
end
meas tran tail_on trig v(in) val=0.6 rise=1 targ v(tailon) val=0.6 rise=1
meas tran tail_off trig v(in) val=0.6 fall=1 targ v(tailon) val=0.6 fall=1
let on = tail_on*1e12
let off = tail_off*1e12
echo "power gate: on_ps $&on off_ps $&off"
dc vin 0 1.2 0.005
meas dc vth_skew when v(a3)=0.6
meas dc vth_gate when v(tailon)=0.6
echo "input threshold: skewed stage $&vth_skew V"
.endc
.end
