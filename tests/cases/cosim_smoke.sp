Bowsar sequencer through d_cosim, trim bypass

* Run from the project's root after `make cosim`. This copy of the model line
* comes first, so it wins over the $ROOT line in the cell file.
.model bowsar_logic_ctrl d_cosim simulation="build/cosim/bowsar_ctrl_cosim.so" delay=300p
.include ../../cells/bowsar_logic.sp

.param vddd=1.2
.param period={1/1.3meg}

* SUPPLY AND PINS
vddd vddd 0 {vddd}
vclk clk_source 0 pulse(0 {vddd} 0 1n 1n {period/2-1n} {period})
rclk clk_source clk 50
vrst rst_n 0 pwl(0 0 1.5u 0 1.501u {vddd})
vbypass bypass 0 {vddd}
vtrim4 trim_in4 0 {vddd}
vtrim3 trim_in3 0 0
vtrim2 trim_in2 0 {vddd}
vtrim1 trim_in1 0 {vddd}
vtrim0 trim_in0 0 0

* Comparator stand-in: high for decisions 1 to 3 of every conversion, so
* each code is 1_1100_0000 and DOUT reads +192.
vcmp cmp_source 0 pulse(0 {vddd} {8*period} 1n 1n {3*period} {13*period})
rcmp cmp_source cmp 1k

xlogic vddd 0 clk rst_n cmp bypass trim_in4 trim_in3 trim_in2 trim_in1 trim_in0
+ dac_bit8 dac_bit7 dac_bit6 dac_bit5 dac_bit4 dac_bit3 dac_bit2 dac_bit1 dac_bit0
+ dac_trk dac_rst cmp_en amp_en sel1 sel2 dump1 dump2 cal_open vg_rst
+ hold_con hold_trk cal_tie tgt_step tgt_neg trim4 trim3 trim2 trim1 trim0
+ dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ dout_valid cal_done trim_out4 trim_out3 trim_out2 trim_out1 trim_out0 bowsar_logic

.control
set num_threads=1
tran 2n 100u 0 50n

* CYCLES TO CAL_DONE
meas tran release when v(rst_n)=0.6 rise=1
meas tran done when v(cal_done)=0.6 rise=1
meas tran first_edge when v(clk)=0.6 rise=1
let period = 1/1.3e6
let done_cycles = floor((done - first_edge)/period) - floor((release - first_edge)/period)
print done_cycles

* DOUT_VALID PULSES
meas tran valid_first when v(dout_valid)=0.6 rise=1
meas tran valid_last when v(dout_valid)=0.6 rise=8
meas tran valid_end when v(dout_valid)=0.6 fall=1
let valid_width = (valid_end - valid_first)/period
let valid_spacing = (valid_last - valid_first)/7/period
print valid_width valid_spacing

* FINAL WORDS
let last = length(time) - 1
let dout_code = -256*(v(dout8)[last] gt 0.6) + 128*(v(dout7)[last] gt 0.6) + 64*(v(dout6)[last] gt 0.6)
+ + 32*(v(dout5)[last] gt 0.6) + 16*(v(dout4)[last] gt 0.6) + 8*(v(dout3)[last] gt 0.6)
+ + 4*(v(dout2)[last] gt 0.6) + 2*(v(dout1)[last] gt 0.6) + (v(dout0)[last] gt 0.6)
let trim_code = 16*(v(trim_out4)[last] gt 0.6) + 8*(v(trim_out3)[last] gt 0.6) + 4*(v(trim_out2)[last] gt 0.6)
+ + 2*(v(trim_out1)[last] gt 0.6) + (v(trim_out0)[last] gt 0.6)
let high_level = v(cal_done)[last]
print dout_code trim_code high_level
rusage time
.endc

.end
