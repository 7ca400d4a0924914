Calibration balance, target transfer and loop filter noise at one trim code, for the sndr bench
.include ../char/models_tt.inc
.include ../cells/loop_core.sp
.include ../cells/loop_switches.sp
.param vdd=1.2
.include sndr_filter.inc
.param part=2

.control
set num_threads=1
set tc = 769.23e-9

* CALIBRATION BALANCE
save fp fn
tran 1n 7.0u 0 20n
let f = v(fp) - v(fn)
let at = 4.98*$tc
meas tran f_minus find f at=$&at
let at = 8.98*$tc
meas tran f_plus find f at=$&at
let swing = f_plus - f_minus
echo "cal_swing = $&swing"

* STATIC LINES
alterparam part=1
reset
op
let level = v(vdda)
set on = "$&level"
let reference = v(vrefp) - v(vrefn)
echo "reference_v = $&reference"

* GAIN AT THIS CODE
* The gain run draws the same mismatch for loop_core only if its instance takes the same random
* numbers, so the bench compares the two.
dc vxp -1m 1m 1m
let gain = (v(outp)[2] - v(outn)[2] - v(outp)[0] + v(outn)[0])/2m
echo "static_gain = $&gain"

* FLICKER AT THE AMPLIFIER INPUT
* Calibration decision with X1 held, so the density is referred to X1P. A band of 20 mHz at 1 Hz
* gives the density from the integrated total.
noise v(outp,outn) vxp lin 2 0.99 1.01
let flicker = inoise_total/sqrt(0.02)
echo "flicker_1hz = $&flicker"

* TARGET TO HOLD
* Hold released and target stepped as in a +delta decision: f follows TP - TN through Ctgt
alter vhold_trk dc = 0
alter vtgt_step dc = $on
alter @vrefp[acmag] = 0.5
alter @vrefn[acmag] = 0.5
alter @vrefn[acphase] = 180
ac lin 1 100k 100k
let transfer = real((v(fp) - v(fn))/(v(tp) - v(tn)))
echo "target_transfer = $&transfer"
alter @vrefp[acmag] = 0
alter @vrefn[acmag] = 0
alter vtgt_step dc = 0

* INTEGRATOR 1
* Conversion cycle 10 with X1 let go. Estimate from .noise for a clocked circuit: the noise across Ci1
* from half the conversion rate up, which the end of the phase freezes into u1. Slower noise is the
* flicker's. The amplifier's output also carries noise that X1 shares at high frequency, and Ci1 does
* not hold that.
alter rxp = 1e10
alter rxn = 1e10
alter vcal_open dc = 0
alter vhold_con dc = 0
noise v(statep,staten) vtop dec 10 50k 10g
let integrator = onoise_total
echo "integrator1_rms = $&integrator"

* CS1 ON THE TOP PLATES
* Amplifier off and Cs1 hanging on the top plates: its noise over every frequency is what it samples
alter vamp_en dc = 0
alter vsel1 dc = 0
alter vdump1 dc = 0
noise v(cs1p,cs1n) vtop dec 10 1 100g
let sampled = onoise_total
echo "cs1_sampled_rms = $&sampled"
.endc
.end
