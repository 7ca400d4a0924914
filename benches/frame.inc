* Whole-converter sources shared by the converter benches
.param period=769.2308n
.param t_clock=100n
.param t_release={t_clock+3*period+period/4}

* SUPPLIES AND GROUNDS
vssa vssa 0 0
vddd vddd 0 {vddd}
vssd vssd 0 0
vrefn vrefn 0 0

* REFERENCES
vrefp_src vrefp_s 0 1.0
rrefp vrefp_s vrefp 50
crefp vrefp 0 1n
vcm_src vcm_s 0 0.5
rcm vcm_s vcm 50
ccm vcm 0 1n

* BIAS CURRENT
iibias 0 ibias 1u
ribias ibias 0 10meg
cibias ibias 0 1p

* CLOCK
vclk clk_s 0 pulse(0 {vdd} {t_clock} 1n 1n {period/2-1n} {period})
rclk clk_s clk 50

* RESET AND TRIM
vrst rst_n 0 pwl(0 0 {t_release} 0 {t_release+1n} {vddd})
vbypass trim_bypass 0 {vddd*bypass}
vtrim4 trim_in4 0 {vddd*floor(trim_word/16)}
vtrim3 trim_in3 0 {vddd*(floor(trim_word/8)-2*floor(trim_word/16))}
vtrim2 trim_in2 0 {vddd*(floor(trim_word/4)-2*floor(trim_word/8))}
vtrim1 trim_in1 0 {vddd*(floor(trim_word/2)-2*floor(trim_word/4))}
vtrim0 trim_in0 0 {vddd*(trim_word-2*floor(trim_word/2))}

* INPUTS
rinp inp_s inp 1k
rinn inn_s inn 1k

* CONVERTER
xdut vdda vssa vddd vssd vrefp vrefn vcm ibias inp inn clk rst_n trim_bypass
+ trim_in4 trim_in3 trim_in2 trim_in1 trim_in0
+ dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dout_valid cal_done
+ trim_out4 trim_out3 trim_out2 trim_out1 trim_out0 bowsar
