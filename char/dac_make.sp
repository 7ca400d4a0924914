Bowsar DAC make delay against link length, and top-switch delay against pull-up length
.include models_tt.inc
.include ../cells/sar_dac.sp

* SUPPLIES
vdd vdd 0 {vdd}
vrefp vrefp 0 1.0
vrefn vrefn 0 0
vin vin 0 0.5
ven en 0 {vdd}
ven_n en_n 0 0
vtgn tgn 0 0
vtgp tgp 0 {vdd}

* BITS
* The MSB and an LSB with their bottom-plate loads, B rising at 10 ns and
* falling at 30 ns.
vb b_src 0 pwl(0 0 10n 0 10.1n {vdd} 30n {vdd} 30.1n 0)
rb b_src b 100
xmsb5 b mp5 mn5 vin vin vrefp vrefn en en_n tgn tgp vdd 0 sar_dac_bit wt=8u wrp=4u wrn=1u link=5u
xmsb6 b mp6 mn6 vin vin vrefp vrefn en en_n tgn tgp vdd 0 sar_dac_bit wt=8u wrp=4u wrn=1u link=6u
xmsb7 b mp7 mn7 vin vin vrefp vrefn en en_n tgn tgp vdd 0 sar_dac_bit wt=8u wrp=4u wrn=1u link=7u
xlsb5 b lp5 ln5 vin vin vrefp vrefn en en_n tgn tgp vdd 0 sar_dac_bit link=5u
xlsb6 b lp6 ln6 vin vin vrefp vrefn en en_n tgn tgp vdd 0 sar_dac_bit link=6u
xlsb7 b lp7 ln7 vin vin vrefp vrefn en en_n tgn tgp vdd 0 sar_dac_bit link=7u
cmp5 mp5 0 9.8p
cmn5 mn5 0 9.8p
cmp6 mp6 0 9.8p
cmn6 mn6 0 9.8p
cmp7 mp7 0 9.8p
cmn7 mn7 0 9.8p
clp5 lp5 0 38f
cln5 ln5 0 38f
clp6 lp6 0 38f
cln6 ln6 0 38f
clp7 lp7 0 38f
cln7 ln7 0 38f

* TOP SWITCH DRIVER
* rst_g drives both 8 um top switches and the transmission-gate NAND.
vr r_src 0 pwl(0 0 10n 0 10.1n {vdd} 30n {vdd} 30.1n 0)
rr r_src r 100
xr1 r rn vdd 0 sar_dac_inv
xr3 rn g3 vdd 0 sar_dac_inv wn=0.6u wp=0.15u plen=0.3u
xr5 rn g5 vdd 0 sar_dac_inv wn=0.6u wp=0.15u plen=0.5u
xr10 rn g10 vdd 0 sar_dac_inv wn=0.6u wp=0.15u plen=1u
xt3p tp3 g3 vin 0 sg13_lv_nmos w=8u l=0.13u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xt3n tn3 g3 vin 0 sg13_lv_nmos w=8u l=0.13u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xt5p tp5 g5 vin 0 sg13_lv_nmos w=8u l=0.13u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xt5n tn5 g5 vin 0 sg13_lv_nmos w=8u l=0.13u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xt10p tp10 g10 vin 0 sg13_lv_nmos w=8u l=0.13u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xt10n tn10 g10 vin 0 sg13_lv_nmos w=8u l=0.13u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xg3 g3 vdd tgp3 vdd 0 sar_dac_nand2 wn=2u wp=2u
xg5 g5 vdd tgp5 vdd 0 sar_dac_nand2 wn=2u wp=2u
xg10 g10 vdd tgp10 vdd 0 sar_dac_nand2 wn=2u wp=2u
ctp3 tp3 0 21p
ctn3 tn3 0 21p
ctp5 tp5 0 21p
ctn5 tn5 0 21p
ctp10 tp10 0 21p
ctn10 tn10 0 21p

.control
set num_threads=1
save b r xmsb5.x xmsb5.y xmsb5.h xmsb5.k xmsb6.x xmsb6.y xmsb6.h xmsb6.k xmsb7.x xmsb7.y xmsb7.h xmsb7.k
+ xlsb5.x xlsb5.y xlsb5.h xlsb5.k xlsb6.x xlsb6.y xlsb6.h xlsb6.k xlsb7.x xlsb7.y xlsb7.h xlsb7.k g3 g5 g10
tran 5p 50n 0 20p

* MAKE DELAY
* From B to the gate of each switch that closes, taken 0.3 V short of
* conduction: x and k fall to 0.7 V (pmos to VREFP), y and h rise to 0.3 V.
echo "link_um  bit  x_ns  h_ns  y_ns  k_ns"
foreach bit msb lsb
  foreach len 5 6 7
    let tx = 0
    let th = 0
    let ty = 0
    let tk = 0
    meas tran tx trig v(b) val=0.6 rise=1 targ v(x{$bit}{$len}.x) val=0.7 fall=1
    meas tran th trig v(b) val=0.6 rise=1 targ v(x{$bit}{$len}.h) val=0.3 rise=1
    meas tran ty trig v(b) val=0.6 fall=1 targ v(x{$bit}{$len}.y) val=0.3 rise=1
    meas tran tk trig v(b) val=0.6 fall=1 targ v(x{$bit}{$len}.k) val=0.7 fall=1
    let ax = 1e9*tx
    let ah = 1e9*th
    let ay = 1e9*ty
    let ak = 1e9*tk
    echo "$len  $bit  $&ax  $&ah  $&ay  $&ak"
  end
end

* TOP SWITCH DELAY
* From RST to rst_g at 0.8 V, within 0.3 V of the top switch's conduction.
echo "pullup_l_um  rise_ns  fall_ns"
foreach len 3 5 10
  let tr = 0
  let tf = 0
  meas tran tr trig v(r) val=0.6 rise=1 targ v(g{$len}) val=0.8 rise=1
  meas tran tf trig v(r) val=0.6 fall=1 targ v(g{$len}) val=0.8 fall=1
  let lu = $len/10
  let ar = 1e9*tr
  let af = 1e9*tf
  echo "$&lu  $&ar  $&af"
end
quit
.endc
.end
