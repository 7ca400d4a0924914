* gm/ID table for sg13_lv nmos and pmos at the loop filter's lengths
.include models_tt.inc

.param vds=0.3 dvds=0.01 wc=10u

* NMOS, VDS 0.3 V, and 10 mV more for gds
vgn gn 0 0.4
vdn dn 0 {vds}
vdn2 dn2 0 {vds+dvds}
xn05 dn gn 0 0 sg13_lv_nmos w={wc} l=0.5u as={wc*0.3u} ad={wc*0.3u} ps={2*(wc+0.3u)} pd={2*(wc+0.3u)}
xn10 dn gn 0 0 sg13_lv_nmos w={wc} l=1u as={wc*0.3u} ad={wc*0.3u} ps={2*(wc+0.3u)} pd={2*(wc+0.3u)}
xn20 dn gn 0 0 sg13_lv_nmos w={wc} l=2u as={wc*0.3u} ad={wc*0.3u} ps={2*(wc+0.3u)} pd={2*(wc+0.3u)}
vin05 dn in05 0
vin10 dn in10 0
vin20 dn in20 0
xm05 in05 gn 0 0 sg13_lv_nmos w={wc} l=0.5u as={wc*0.3u} ad={wc*0.3u} ps={2*(wc+0.3u)} pd={2*(wc+0.3u)}
xm10 in10 gn 0 0 sg13_lv_nmos w={wc} l=1u as={wc*0.3u} ad={wc*0.3u} ps={2*(wc+0.3u)} pd={2*(wc+0.3u)}
xm20 in20 gn 0 0 sg13_lv_nmos w={wc} l=2u as={wc*0.3u} ad={wc*0.3u} ps={2*(wc+0.3u)} pd={2*(wc+0.3u)}
vjn05 dn2 jn05 0
vjn10 dn2 jn10 0
vjn20 dn2 jn20 0
xk05 jn05 gn 0 0 sg13_lv_nmos w={wc} l=0.5u as={wc*0.3u} ad={wc*0.3u} ps={2*(wc+0.3u)} pd={2*(wc+0.3u)}
xk10 jn10 gn 0 0 sg13_lv_nmos w={wc} l=1u as={wc*0.3u} ad={wc*0.3u} ps={2*(wc+0.3u)} pd={2*(wc+0.3u)}
xk20 jn20 gn 0 0 sg13_lv_nmos w={wc} l=2u as={wc*0.3u} ad={wc*0.3u} ps={2*(wc+0.3u)} pd={2*(wc+0.3u)}

* PMOS, source at 1.2 V, body on source
vsp sp 0 1.2
vgp gp 0 0.8
vip05 sp sp05 0
vip10 sp sp10 0
vip20 sp sp20 0
xp05 dp gp sp05 sp sg13_lv_pmos w={wc} l=0.5u as={wc*0.3u} ad={wc*0.3u} ps={2*(wc+0.3u)} pd={2*(wc+0.3u)}
xp10 dp gp sp10 sp sg13_lv_pmos w={wc} l=1u as={wc*0.3u} ad={wc*0.3u} ps={2*(wc+0.3u)} pd={2*(wc+0.3u)}
xp20 dp gp sp20 sp sg13_lv_pmos w={wc} l=2u as={wc*0.3u} ad={wc*0.3u} ps={2*(wc+0.3u)} pd={2*(wc+0.3u)}
vdp dp 0 {1.2-vds}
vjp05 sp jp05 0
vjp10 sp jp10 0
vjp20 sp jp20 0
xq05 dp2 gp jp05 sp sg13_lv_pmos w={wc} l=0.5u as={wc*0.3u} ad={wc*0.3u} ps={2*(wc+0.3u)} pd={2*(wc+0.3u)}
xq10 dp2 gp jp10 sp sg13_lv_pmos w={wc} l=1u as={wc*0.3u} ad={wc*0.3u} ps={2*(wc+0.3u)} pd={2*(wc+0.3u)}
xq20 dp2 gp jp20 sp sg13_lv_pmos w={wc} l=2u as={wc*0.3u} ad={wc*0.3u} ps={2*(wc+0.3u)} pd={2*(wc+0.3u)}
vdp2 dp2 0 {1.2-vds-dvds}

.control
set num_threads=1
set width=200
set nobreak
set numdgt=3
dc vgn 0.15 0.75 0.01
let vov = v(gn)
let i05 = i(vin05)
let i10 = i(vin10)
let i20 = i(vin20)
let gmid05 = deriv(i05)/i05
let gmid10 = deriv(i10)/i10
let gmid20 = deriv(i20)/i20
let idw05 = i05/10
let idw10 = i10/10
let idw20 = i20/10
let av05 = deriv(i05)/((i(vjn05)-i05)/0.01)
let av10 = deriv(i10)/((i(vjn10)-i10)/0.01)
let av20 = deriv(i20)/((i(vjn20)-i20)/0.01)
echo NMOS VDS 0.3 V, ID/W in A/um
print vov gmid05 idw05 av05 gmid10 idw10 av10 gmid20 idw20 av20 > nmos_gmid.txt
dc vgp 1.05 0.45 -0.01
let vsg = 1.2-v(gp)
let j05 = i(vip05)
let j10 = i(vip10)
let j20 = i(vip20)
let gmid05 = -deriv(j05)/j05
let gmid10 = -deriv(j10)/j10
let gmid20 = -deriv(j20)/j20
let idw05 = j05/10
let idw10 = j10/10
let idw20 = j20/10
let av05 = -deriv(j05)/((i(vjp05)-j05)/0.01)
let av10 = -deriv(j10)/((i(vjp10)-j10)/0.01)
let av20 = -deriv(j20)/((i(vjp20)-j20)/0.01)
print vsg gmid05 idw05 av05 gmid10 idw10 av10 gmid20 idw20 av20 > pmos_gmid.txt
.endc
.end
