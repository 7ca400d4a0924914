Bowsar DAC and comparator through one SAR conversion of a DC input
.include ../char/models_tt.inc
.include ../cells/sar_dac.sp
.include ../cells/comparator.sp

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vrefp refp_src 0 1.0
rrefp refp_src vrefp 50
crefp vrefp 0 1n
vrefn vrefn 0 0
vcm vcm_src 0 0.5
rvcm vcm_src vcm 50
ccm vcm 0 1n

* INPUT
* 0.302734 V differential sits half an LSB above the level of code 333, so
* the decisions must read 1 0 1 0 0 1 1 0 1, MSB first.
vinp inp_src 0 0.651367
rinp inp_src inp 1k
vinn inn_src 0 0.348633
rinn inn_src inn 1k

* CLOCK
vclk clk_src 0 pulse(0 {vdd} 100n 1n 1n 383.6n 769.23n)
rclk clk_src clk 50

* CONTROL LINES
* The sequencer's lines for code 333, each half a nanosecond after a falling
* clock edge with 100 ps edges.
vtrk trk_src 0 pwl(0 {vdd} 485.12n {vdd} 485.22n 0)
vrst rst_src 0 pwl(0 {vdd} 485.12n {vdd} 485.22n 0)
ven en_src 0 pwl(0 0 485.12n 0 485.22n {vdd} 7408.18n {vdd} 7408.28n 0)
vb8 b8_src 0 pwl(0 0 485.12n 0 485.22n {vdd})
vb7 b7_src 0 pwl(0 0 1254.35n 0 1254.44n {vdd} 2023.58n {vdd} 2023.67n 0)
vb6 b6_src 0 pwl(0 0 2023.58n 0 2023.67n {vdd})
vb5 b5_src 0 pwl(0 0 2792.81n 0 2792.91n {vdd} 3562.03n {vdd} 3562.13n 0)
vb4 b4_src 0 pwl(0 0 3562.03n 0 3562.13n {vdd} 4331.27n {vdd} 4331.37n 0)
vb3 b3_src 0 pwl(0 0 4331.27n 0 4331.37n {vdd})
vb2 b2_src 0 pwl(0 0 5100.49n 0 5100.60n {vdd})
vb1 b1_src 0 pwl(0 0 5869.73n 0 5869.83n {vdd} 6638.95n {vdd} 6639.06n 0)
vb0 b0_src 0 pwl(0 0 6638.95n 0 6639.06n {vdd})
rtrk trk_src trk 100
rrst rst_src rst 100
ren en_src en 100
rb8 b8_src b8 100
rb7 b7_src b7 100
rb6 b6_src b6 100
rb5 b5_src b5 100
rb4 b4_src b4 100
rb3 b3_src b3 100
rb2 b2_src b2 100
rb1 b1_src b1 100
rb0 b0_src b0 100

* BLOCKS
xdac vdda 0 vrefp vrefn vcm inp inn topp topn trk rst b8 b7 b6 b5 b4 b3 b2 b1 b0 sar_dac
xcmp vdda 0 clk cko en topp topn fp fn out comparator

* LOADS
* Loop filter sampling caps on the top plates, hold caps at rest on FP and FN.
cfiltp topp vcm 0.8p
cfiltn topn vcm 0.8p
vf f_src 0 0.5
rfp f_src fp 10k
rfn f_src fn 10k
cfp fp 0 1p
cfn fn 0 1p
ccko cko 0 10f
cout out 0 10f

.control
set num_threads=1
save clk out topp topn
tran 100p 8200n 0 2n

* DECISIONS
* OUT is read 1 ns before each falling edge, where the sequencer samples it.
meas tran o8 find v(out) at=1252.8n
meas tran o7 find v(out) at=2022.1n
meas tran o6 find v(out) at=2791.3n
meas tran o5 find v(out) at=3560.5n
meas tran o4 find v(out) at=4329.8n
meas tran o3 find v(out) at=5099.0n
meas tran o2 find v(out) at=5868.2n
meas tran o1 find v(out) at=6637.5n
meas tran o0 find v(out) at=7406.7n
let code = 0
if o8 > 0.6
  let code = code + 256
end
if o7 > 0.6
  let code = code + 128
end
if o6 > 0.6
  let code = code + 64
end
if o5 > 0.6
  let code = code + 32
end
if o4 > 0.6
  let code = code + 16
end
if o3 > 0.6
  let code = code + 8
end
if o2 > 0.6
  let code = code + 4
end
if o1 > 0.6
  let code = code + 2
end
if o0 > 0.6
  let code = code + 1
end
echo "code = $&code (expect 333)"

* RESIDUE
* r = V(TOPN) - V(TOPP) once the LSB has switched, in LSB of the top plates
* (beta = 0.950 from dac_weights).
let rdiff = v(topn) - v(topp)
meas tran res find rdiff at=8170n
let residue_lsb = res/(0.950*2/512)
echo "residue_lsb = $&residue_lsb (expect about +0.5)"
quit
.endc
.end
