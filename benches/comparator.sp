Bowsar comparator alone at 0.5 mV steps with its top-plate and hold-cap loads
.include ../char/models_tt.inc
.include ../cells/comparator.sp

* Decisions within a few millivolts need reltol = 1e-4. At the 1e-3 of the
* model include, gear integration damps the latch's unstable mode and every
* decision of this bench hangs at the balance point.
.option reltol=1e-4

* SUPPLY AND CLOCK
vdda vdda 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 100n 1n 1n 383.6n 769.23n)
rclk clk_src clk 50
ven en_src 0 pwl(0 {vdd} 4330.8n {vdd} 4330.9n 0)
ren en_src en 200
ccko cko 0 10f

* INPUTS
* Each step lands on a falling clock edge. The main difference d = TOPN - TOPP
* runs +0.5, -0.5, 0, 0, -2.7, -3.3, +0.5 mV and the second-pair difference
* e = FP - FN runs 0, 0, +0.5, -0.5, +1, +1, 0 mV, so the expected
* decisions are 1 0 1 0 1 0 and then no firing with EN low.
vtp tp_src 0 pwl(0 0.49975 484.6n 0.49975 485.6n 0.50025 1253.8n 0.50025 1254.8n 0.5 2792.3n 0.5 2793.3n 0.50135 3561.5n 0.50135 3562.5n 0.50165 4330.8n 0.50165 4331.8n 0.49975)
vtn tn_src 0 pwl(0 0.50025 484.6n 0.50025 485.6n 0.49975 1253.8n 0.49975 1254.8n 0.5 2792.3n 0.5 2793.3n 0.49865 3561.5n 0.49865 3562.5n 0.49835 4330.8n 0.49835 4331.8n 0.50025)
vfp fp_src 0 pwl(0 0.5 1253.8n 0.5 1254.8n 0.50025 2023.1n 0.50025 2024.1n 0.49975 2792.3n 0.49975 2793.3n 0.5005 4330.8n 0.5005 4331.8n 0.5)
vfn fn_src 0 pwl(0 0.5 1253.8n 0.5 1254.8n 0.49975 2023.1n 0.49975 2024.1n 0.50025 2792.3n 0.50025 2793.3n 0.4995 4330.8n 0.4995 4331.8n 0.5)
rtp tp_src topp 1k
rtn tn_src topn 1k
rfp fp_src fp 10k
rfn fn_src fn 10k

* LOADS
* Top plates carry the DAC array and the loop filter's sampling caps, FP and
* FN the loop filter's hold caps.
ctopp topp 0 20.4p
ctopn topn 0 20.4p
cfp fp 0 1p
cfn fn 0 1p
cout out 0 10f

xcmp vdda 0 clk cko en topp topn fp fn out comparator

* NOISE REPLICA
* The input stage with its drains held at 0.2 V, halfway to the point where
* the cross-coupled pmos take over, stands for the integration phase.
vrep vrep 0 {vdd}
vrtp rtp 0 0.5 ac 1
vrtn rtn 0 0.5
vrfp rfp 0 0.5
vrfn rfn 0 0.5
xrep rda rdb 0 rtp rtn rfp rfn vrep comparator_front
vrda rda 0 0.2
vrdb rdb 0 0.2
hnoisea nouta 0 vrda 1
hnoiseb noutb 0 vrdb 1

.control
set num_threads=1

* NOISE
* Estimate for a clocked circuit: the white input-referred density of the
* integration phase, taken over a noise bandwidth of 1/(2 t_int) below.
noise v(nouta,noutb) vrtp lin 1 10meg 10meg

save clk cko en out topp topn fp fn xcmp.da xcmp.db xcmp.evb xcmp.outa xcmp.outb vdda#branch
tran 100p 5600n 0 2n

* DECISIONS
* OUT is read just before each falling edge.
meas tran out0 find v(out) at=480n
meas tran out1 find v(out) at=1250n
meas tran out2 find v(out) at=2019n
meas tran out3 find v(out) at=2788n
meas tran out4 find v(out) at=3557n
meas tran out5 find v(out) at=4326n
meas tran out6 find v(out) at=5096n
let d0 = 0
if out0 > 0.6
  let d0 = 1
end
let d1 = 0
if out1 > 0.6
  let d1 = 1
end
let d2 = 0
if out2 > 0.6
  let d2 = 1
end
let d3 = 0
if out3 > 0.6
  let d3 = 1
end
let d4 = 0
if out4 > 0.6
  let d4 = 1
end
let d5 = 0
if out5 > 0.6
  let d5 = 1
end
let d6 = 0
if out6 > 0.6
  let d6 = 1
end
echo "decision_main_plus = $&d0 (expect 1)"
echo "decision_main_minus = $&d1 (expect 0)"
echo "decision_second_plus = $&d2 (expect 1)"
echo "decision_second_minus = $&d3 (expect 0)"
echo "decision_sum_plus = $&d4 (expect 1, -2.7 mV + 3.0 x 1 mV)"
echo "decision_sum_minus = $&d5 (expect 0, -3.3 mV + 3.0 x 1 mV)"
echo "decision_disabled = $&d6 (expect 0, held with EN low)"
let pass = d0*(1 - d1)*d2*(1 - d3)*d4*(1 - d5)*(1 - d6)
echo "decisions_ok = $&pass"

* DELAY
* From the 50 % point of the clock pin to OUT at half supply.
meas tran delay1 trig v(clk) val=0.6 rise=2 targ v(out) val=0.6 td=869n fall=1
meas tran delay2 trig v(clk) val=0.6 rise=3 targ v(out) val=0.6 td=1638n rise=1
meas tran delay3 trig v(clk) val=0.6 rise=4 targ v(out) val=0.6 td=2407n fall=1
let delay_max = 1e9*max(delay1, max(delay2, delay3))
echo "delay_0p5mV_ns = $&delay_max"

* CHARGE
* A firing cycle less an idle one (EN low) leaves the latch's own charge.
meas tran qfire integ vdda#branch from=869.2n to=1638.5n
meas tran qidle integ vdda#branch from=4715.4n to=5484.6n
let q_decision = 1e12*(qidle - qfire)
let q_clock = -1e12*qidle
echo "charge_per_decision_pC = $&q_decision"
echo "charge_per_idle_cycle_pC = $&q_clock"

* INTEGRATION TIME
* From the tail turning on to the first output leaving ground, which is where
* the cross-coupled pmos start to conduct and regeneration takes over.
meas tran t_int trig v(xcmp.evb) val=0.6 td=869n fall=1 targ v(xcmp.outa) val=0.05 td=869n rise=1
let t_int_ns = 1e9*t_int
let density = noise1.inoise_spectrum
let density_nV = 1e9*density
let noise_rms_mV = 1e3*density/sqrt(2*t_int)
echo "integration_time_ns = $&t_int_ns"
echo "input_noise_density_nV = $&density_nV"
echo "noise_rms_mV = $&noise_rms_mV (estimate from .noise, clocked circuit)"

* In LSB of the converter's input, through the top-plate attenuation beta = 0.950 (dac_weights)
let noise_rms_lsb = noise_rms_mV/(0.950*3.90625)
echo "noise_rms_lsb = $&noise_rms_lsb (estimate from .noise, clocked circuit)"
quit
.endc
.end
