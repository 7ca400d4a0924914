* Inverter delay table for the switch drivers and the make delays
.include models_tt.inc

.param vsup=1.2
vdd vdd 0 {vsup}
vin in 0 pulse(0 {vsup} 1n 100p 100p 10n 20n)

.subckt delay_inv a y vdd wn=0.3u wp=0.6u l=0.13u
xn y a 0 0 sg13_lv_nmos w={wn} l={l} as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)}
xp y a vdd vdd sg13_lv_pmos w={wp} l={l} as={wp*0.3u} ad={wp*0.3u} ps={2*(wp+0.3u)} pd={2*(wp+0.3u)}
.ends

* Minimum driver into 10 fF of switch gates
x1 in a1 vdd delay_inv
c1 a1 0 10f

* Long-channel stages, each loaded by a copy of itself
x2 in b1 vdd delay_inv wn=0.15u wp=0.3u l=0.5u
x3 b1 b2 vdd delay_inv wn=0.15u wp=0.3u l=0.5u
x4 in c1 vdd delay_inv wn=0.15u wp=0.3u l=1u
x5 c1 c2 vdd delay_inv wn=0.15u wp=0.3u l=1u
x6 in d1 vdd delay_inv wn=0.15u wp=0.3u l=2u
x7 d1 d2 vdd delay_inv wn=0.15u wp=0.3u l=2u

.control
set num_threads=1
tran 5p 20n 0 20p
meas tran min_fall trig v(in) val=0.6 rise=1 targ v(a1) val=0.6 fall=1
meas tran min_rise trig v(in) val=0.6 fall=1 targ v(a1) val=0.6 rise=1
meas tran l05_fall trig v(in) val=0.6 rise=1 targ v(b1) val=0.6 fall=1
meas tran l05_rise trig v(in) val=0.6 fall=1 targ v(b1) val=0.6 rise=1
meas tran l10_fall trig v(in) val=0.6 rise=1 targ v(c1) val=0.6 fall=1
meas tran l10_rise trig v(in) val=0.6 fall=1 targ v(c1) val=0.6 rise=1
meas tran l20_fall trig v(in) val=0.6 rise=1 targ v(d1) val=0.6 fall=1
meas tran l20_rise trig v(in) val=0.6 fall=1 targ v(d1) val=0.6 rise=1
.endc
.end
