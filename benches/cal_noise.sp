Frozen noise of one calibration decision, in percent of the loop amplifier's gain
.include ../char/models_tt.inc
.include ../cells/loop_core.sp
.include ../cells/loop_switches.sp
.include ../cells/comparator.sp

.param vdd=1.2
* The code that the search finds at each corner in the loop filter bench
.param code={vdd < 1.1 ? 6 : (vdd > 1.3 ? 26 : 13)}
.param delta={4*3.90625m}
.param comparator_step=1n
.csparam comparator_step={comparator_step}
.func bit(k) {floor(code/2**k) - 2*floor(code/2**(k+1))}

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vrefp vrefp 0 1.0
vrefn vrefn 0 0
vcm vcm 0 0.5
ibias 0 ibias 1u
ribias ibias 0 10meg
btemp celsius 0 v=temper

* LOOP FILTER IN A CALIBRATION DECISION
* Amplifier on in integrator 1 with Ci1 off the outputs, X1 held on Cs1 and Ccal, the straight hold
* caps on the outputs and FP floating. Floating nodes sit on VCM through 1 GOhm, whose noise falls
* far below the band used here.
vt4 t4 0 {vdd*bit(4)}
vt3 t3 0 {vdd*bit(3)}
vt2 t2 0 {vdd*bit(2)}
vt1 t1 0 {vdd*bit(1)}
vt0 t0 0 {vdd*bit(0)}
von on 0 {vdd}
voff off 0 0
vtop topp vcm 0
vton topn vcm 0
rx1p x1p vcm 1G
rx1n x1n vcm 1G
rx2p x2p vcm 1G
rx2n x2n vcm 1G
ro1p o1p vcm 1G
ro1n o1n vcm 1G
rfp fp vcm 1G
rfn fn vcm 1G
cgfp fp 0 60f  $ comparator second pair
cgfn fn 0 60f  $ comparator second pair
ix1 0 x1p dc 0 ac 0
ifp 0 fp dc 0 ac 0
xcore vdda 0 ibias on t4 t3 t2 t1 t0 vcm s1on s2on outp outn x1p x1n o1p o1n x2p x2n o2p o2n
+ cs1p cs1n cs2ap cs2an cs2tp cs2tn cs2dp cs2dn cs2bp cs2bn hp hn hqp hqn tp tn fp fn ccp ccn loop_core
xswitches vdda 0 vcm vrefp vrefn topp topn fp fn on on off on off on off on off off on off
+ s1on s2on outp outn x1p x1n o1p o1n x2p x2n o2p o2n
+ cs1p cs1n cs2ap cs2an cs2tp cs2tn cs2dp cs2dn cs2bp cs2bn hp hn hqp hqn tp tn ccp ccn loop_switches

* COMPARATOR
* Input stage with its drains held at 0.2 V for the integration phase, as in the comparator bench,
* and the whole comparator firing once for the integration time
vrep vrep 0 {vdd}
vrtp rtp 0 0.5 ac 0
vrtn rtn 0 0.5
vrfp rfp 0 0.5 ac 0
vrfn rfn 0 0.5
xrep rda rdb 0 rtp rtn rfp rfn vrep comparator_front
vrda rda 0 0.2
vrdb rdb 0 0.2
hnoisea nouta 0 vrda 1
hnoiseb noutb 0 vrdb 1
vclk clk 0 pulse(0 {vdd} 100n 100p 100p 383.6n 769.23n)
xcmp vdda 0 clk cko on ctp ctn cfp cfn cout comparator
vctp ctp 0 0.49975
vctn ctn 0 0.50025
vcfp cfp 0 0.5
vcfn cfn 0 0.5
cout cout 0 10f

.control
set num_threads=1
op
let kelvin = v(celsius) + 273.15
set kt = "$&kelvin"

* CAPACITANCES AND TRANSFERS AT 100 KHZ
alter @ix1[acmag] = 1
ac lin 1 100k 100k
let c_x1 = 1/(2*pi*1e5*mag(v(x1p)))
let out_per_x1 = mag(v(outp) - v(outn))/mag(v(x1p) - v(x1n))
let f_per_out = mag(v(fp) - v(fn))/mag(v(outp) - v(outn))
set c_x1 = "$&c_x1"
set out_per_x1 = "$&out_per_x1"
set f_per_out = "$&f_per_out"
alter @ix1[acmag] = 0
alter @ifp[acmag] = 1
ac lin 1 100k 100k
let c_fp = 1/(2*pi*1e5*mag(v(fp)))
set c_fp = "$&c_fp"
alter @ifp[acmag] = 0
alter @vrtp[acmag] = 1
ac lin 1 100k 100k
let main_gm = mag(i(vrda) - i(vrdb))
set main_gm = "$&main_gm"
alter @vrtp[acmag] = 0
alter @vrfp[acmag] = 1
ac lin 1 100k 100k
let second_weight = mag(i(vrda) - i(vrdb))/$main_gm
set second_weight = "$&second_weight"
alter @vrfp[acmag] = 0

* AMPLIFIER
* Estimate from .noise for a clocked circuit: the noise at f from 100 kHz up, since slower noise is
* common to a measurement's reference and its decision 1.9 us later. It reaches f through the hold
* switches, which also filter it.
noise v(fp,fn) ix1 dec 20 100k 10g
let amp_f_rms = onoise_total
set amp_f_rms = "$&amp_f_rms"

* COMPARATOR
* Estimate from .noise for a clocked circuit: the input-referred density of the integration phase over
* a noise bandwidth of 1/(2 t_int)
noise v(nouta,noutb) vrtp lin 2 9.5meg 10.5meg
let density = inoise_total/1e3
set density = "$&density"
save clk xcmp.evb xcmp.outa
tran 50p 1.2u 0 $&comparator_step
meas tran t_int trig v(xcmp.evb) val=0.6 td=869n fall=1 targ v(xcmp.outa) val=0.05 td=869n rise=1

* ONE DECISION
* The search compares the +delta response with the -delta conversion, so every term enters twice. The
* signal is the X1 step of both, 2 k beta delta, with the DAC stand-in of the loop filter bench.
let kt = 1.380649e-23*$kt
let cmp_rms = $density/sqrt(2*t_int)
let c_top = 19.6e-12 + 250e-15 + 242e-15
let x1_step = 15.625e-3*c_top/(c_top + $c_x1)
let f_per_x1 = $out_per_x1*$f_per_out
let var_x1 = 2*2*kt/$c_x1
let var_hold = 2*2*kt/$c_fp/f_per_x1^2
let var_amp = 2*2*$amp_f_rms^2/f_per_x1^2
let var_cmp = 2*cmp_rms^2/($second_weight*f_per_x1)^2
let scale = 300/(2*x1_step)
let noise_x1_pct = scale*sqrt(var_x1)
let noise_hold_pct = scale*sqrt(var_hold)
let noise_amp_pct = scale*sqrt(var_amp)
let noise_cmp_pct = scale*sqrt(var_cmp)
let noise_3sigma_pct = scale*sqrt(var_x1 + var_hold + var_amp + var_cmp)
let c_x1_pf = 1e12*$c_x1
let c_fp_ff = 1e15*$c_fp
let x1_step_mv = 1e3*x1_step
let amp_f_uv = 1e6*$amp_f_rms
let cmp_uv = 1e6*cmp_rms
echo "c_x1_pf = $&c_x1_pf"
echo "c_fp_ff = $&c_fp_ff"
echo "static_gain = $out_per_x1"
echo "f_per_out = $f_per_out"
echo "second_pair_weight = $second_weight"
echo "x1_step_mv = $&x1_step_mv"
echo "amp_noise_at_f_uv = $&amp_f_uv (estimate from .noise, clocked circuit)"
echo "comparator_noise_uv = $&cmp_uv (estimate from .noise, clocked circuit)"
echo "noise_x1_pct = $&noise_x1_pct"
echo "noise_hold_pct = $&noise_hold_pct"
echo "noise_amp_pct = $&noise_amp_pct"
echo "noise_cmp_pct = $&noise_cmp_pct"
echo "noise_3sigma_pct = $&noise_3sigma_pct (3 sigma, with .noise estimates for clocked circuits)"
.endc
.end
