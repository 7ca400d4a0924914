Bowsar DAC bit weights from the simulated capacitance of the array
.include ../char/models_tt.inc
.include ../cells/sar_dac.sp

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vrefp refp_src 0 1.0 ac 1
rrefp refp_src vrefp 50
crefp vrefp 0 1n
vrefn vrefn 0 0
vcm vcm_src 0 0.5
rvcm vcm_src vcm 50
ccm vcm 0 1n
vinp inp_src 0 0.5
rinp inp_src inp 1k
vinn inn_src 0 0.5
rinn inn_src inn 1k

* CONTROL LINES
vtrk trk 0 0
vrst rst 0 0
vb8 b8 0 0
vb7 b7 0 0
vb6 b6 0 0
vb5 b5 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0

xdac vdda 0 vrefp vrefn vcm inp inn topp topn trk rst b8 b7 b6 b5 b4 b3 b2 b1 b0 sar_dac

* TOP-PLATE LOADS
cfiltp topp vcm 0.8p
cfiltn topn vcm 0.8p
ccmpp topp 0 10f
ccmpn topn 0 10f

* The floating top plates need a DC path for the operating point. It scales
* every bit by the same complex factor, which drops out of the weights.
rleakp topp vcm 1g
rleakn topn vcm 1g
itop 0 topp dc 0 ac 0

* The top plates float with RST low, so the AC response from VREFP is the
* capacitive divider of the array with every parasitic of the netlist.
.control
set num_threads=1
save topp topn
ac lin 1 100k 100k
foreach line vb8 vb7 vb6 vb5 vb4 vb3 vb2 vb1 vb0
  alter $line dc = 1.2
  ac lin 1 100k 100k
  alter $line dc = 0
end
let base = ac1.v(topp) - ac1.v(topn)
let s8 = ac2.v(topp) - ac2.v(topn) - base
let s7 = ac3.v(topp) - ac3.v(topn) - base
let s6 = ac4.v(topp) - ac4.v(topn) - base
let s5 = ac5.v(topp) - ac5.v(topn) - base
let s4 = ac6.v(topp) - ac6.v(topn) - base
let s3 = ac7.v(topp) - ac7.v(topn) - base
let s2 = ac8.v(topp) - ac8.v(topn) - base
let s1 = ac9.v(topp) - ac9.v(topn) - base
let s0 = ac10.v(topp) - ac10.v(topn) - base
let span = s8 + s7 + s6 + s5 + s4 + s3 + s2 + s1 + s0
let lsb = span/511
let weight_b8 = real(s8/lsb)
let weight_b7 = real(s7/lsb)
let weight_b6 = real(s6/lsb)
let weight_b5 = real(s5/lsb)
let weight_b4 = real(s4/lsb)
let weight_b3 = real(s3/lsb)
let weight_b2 = real(s2/lsb)
let weight_b1 = real(s1/lsb)
let weight_b0 = real(s0/lsb)
let errors = vector(9)
let errors[0] = abs(weight_b0 - 1)
let errors[1] = abs(weight_b1 - 2)
let errors[2] = abs(weight_b2 - 4)
let errors[3] = abs(weight_b3 - 8)
let errors[4] = abs(weight_b4 - 16)
let errors[5] = abs(weight_b5 - 32)
let errors[6] = abs(weight_b6 - 64)
let errors[7] = abs(weight_b7 - 128)
let errors[8] = abs(weight_b8 - 256)
let error_max = vecmax(errors)
let beta = mag(span)*512/511/2
echo "weight_b8 = $&weight_b8"
echo "weight_b7 = $&weight_b7"
echo "weight_b6 = $&weight_b6"
echo "weight_b5 = $&weight_b5"
echo "weight_b4 = $&weight_b4"
echo "weight_b3 = $&weight_b3"
echo "weight_b2 = $&weight_b2"
echo "weight_b1 = $&weight_b1"
echo "weight_b0 = $&weight_b0"
echo "weight_error_max_lsb = $&error_max"
echo "top_plate_beta = $&beta"

* TOP-PLATE CAPACITANCE
* Everything that the P top plate samples against, for its kT/C
alter vrefp acmag = 0
alter @itop[acmag] = 1
ac lin 1 100k 100k
let c_top = imag(1/v(topp))/(2*pi*1e5)
echo "top_plate_c = $&c_top"
quit
.endc
.end
