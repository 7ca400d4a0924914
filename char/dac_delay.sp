Bowsar inverter delay table for the DAC and comparator logic (Wn/Wp = 0.3u/0.6u unless given)
.include models_tt.inc

* DEVICES UNDER TEST
vdd vdd 0 1.2
vin in 0 pulse(0 1.2 1n 100p 100p 5n 10n)
xn1 o1 in 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xp1 o1 in vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
cl1 o1 0 5f
xn2 o2 in 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xp2 o2 in vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
cl2 o2 0 20f
xn3 o3 in 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xp3 o3 in vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
cl3 o3 0 100f
xn4 o4 in 0 0 sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xp4 o4 in vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
cl4 o4 0 100f

.control
set num_threads=1
tran 2p 12n 0 10p
echo "driver  load  tphl_ps  tplh_ps"
meas tran thl1 trig v(in) val=0.6 rise=1 targ v(o1) val=0.6 fall=1
meas tran tlh1 trig v(in) val=0.6 fall=1 targ v(o1) val=0.6 rise=1
meas tran thl2 trig v(in) val=0.6 rise=1 targ v(o2) val=0.6 fall=1
meas tran tlh2 trig v(in) val=0.6 fall=1 targ v(o2) val=0.6 rise=1
meas tran thl3 trig v(in) val=0.6 rise=1 targ v(o3) val=0.6 fall=1
meas tran tlh3 trig v(in) val=0.6 fall=1 targ v(o3) val=0.6 rise=1
meas tran thl4 trig v(in) val=0.6 rise=1 targ v(o4) val=0.6 fall=1
meas tran tlh4 trig v(in) val=0.6 fall=1 targ v(o4) val=0.6 rise=1
let a1 = thl1*1e12
let b1 = tlh1*1e12
let a2 = thl2*1e12
let b2 = tlh2*1e12
let a3 = thl3*1e12
let b3 = tlh3*1e12
let a4 = thl4*1e12
let b4 = tlh4*1e12
echo "0.3u/0.6u  5f  $&a1  $&b1"
echo "0.3u/0.6u  20f  $&a2  $&b2"
echo "0.3u/0.6u  100f  $&a3  $&b3"
echo "1u/2u  100f  $&a4  $&b4"
quit
.endc
.end
