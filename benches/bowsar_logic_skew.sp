* Logic supply level for the bridges, set again by each corner
.param vddd=1.2

* The library is built by `make cosim`. $ROOT is the project's root when
* sign-off reads the deck, and a hand bench gives its own copy of this line.
.model bowsar_logic_ctrl d_cosim simulation="$ROOT/build/cosim/bowsar_ctrl_cosim.so" delay=300p

.subckt bowsar_logic VDDD VSSD CLK RST_N CMP TRIM_BYPASS TRIM_IN4 TRIM_IN3 TRIM_IN2 TRIM_IN1 TRIM_IN0
+ DAC_BIT8 DAC_BIT7 DAC_BIT6 DAC_BIT5 DAC_BIT4 DAC_BIT3 DAC_BIT2 DAC_BIT1 DAC_BIT0
+ DAC_TRK DAC_RST CMP_EN AMP_EN SEL1 SEL2 DUMP1 DUMP2 CAL_OPEN VG_RST
+ HOLD_CON HOLD_TRK CAL_TIE TGT_STEP TGT_NEG TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0
+ DOUT_VALID CAL_DONE TRIM_OUT4 TRIM_OUT3 TRIM_OUT2 TRIM_OUT1 TRIM_OUT0

* INPUT BRIDGES
.model bowsar_logic_in adc_bridge in_low={0.4*vddd} in_high={0.6*vddd} rise_delay=50p fall_delay=50p
ain_clk [%vd(CLK VSSD)] [d_clk] bowsar_logic_in
ain_rst [%vd(RST_N VSSD)] [d_rst_n] bowsar_logic_in
ain_cmp [%vd(CMP VSSD)] [d_cmp] bowsar_logic_in
ain_byp [%vd(TRIM_BYPASS VSSD)] [d_bypass] bowsar_logic_in
ain_trim [%vd(TRIM_IN4 VSSD) %vd(TRIM_IN3 VSSD) %vd(TRIM_IN2 VSSD) %vd(TRIM_IN1 VSSD) %vd(TRIM_IN0 VSSD)]
+ [d_trim_in4 d_trim_in3 d_trim_in2 d_trim_in1 d_trim_in0] bowsar_logic_in

* SEQUENCER
* d_cosim takes each vector MSB first, so the lists run in[8] to in[0] and
* out[44] to out[0] of bowsar_ctrl_cosim.
actrl [d_trim_in4 d_trim_in3 d_trim_in2 d_trim_in1 d_trim_in0 d_bypass d_cmp d_rst_n d_clk]
+ [d_trim_out4 d_trim_out3 d_trim_out2 d_trim_out1 d_trim_out0 d_cal_done d_dout_valid
+  d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0
+  d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_tgt_neg d_tgt_step d_cal_tie d_hold_trk d_hold_con
+  d_vg_rst d_cal_open d_dump2 d_dump1 d_sel2 d_sel1 d_amp_en d_cmp_en d_dac_rst d_dac_trk
+  d_dac_bit8 d_dac_bit7 d_dac_bit6 d_dac_bit5 d_dac_bit4 d_dac_bit3 d_dac_bit2 d_dac_bit1 d_dac_bit0]
+ bowsar_logic_ctrl

* SKEW
* Three lines reach their blocks 3 ns after the others: DAC_TRK against DAC_RST, DUMP1 against DAC_RST
* and HOLD_TRK against HOLD_CON. Ordered switch pairs must not depend on skew between these outputs.
.model bowsar_logic_late d_buffer rise_delay=3n fall_delay=3n
alate_trk d_dac_trk d_dac_trk_late bowsar_logic_late
alate_dump1 d_dump1 d_dump1_late bowsar_logic_late
alate_hold d_hold_trk d_hold_trk_late bowsar_logic_late

* OUTPUT BRIDGES
.model bowsar_logic_out dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=100p t_fall=100p
aout_dac [d_dac_bit8 d_dac_bit7 d_dac_bit6 d_dac_bit5 d_dac_bit4 d_dac_bit3 d_dac_bit2 d_dac_bit1 d_dac_bit0]
+ [%vd(DAC_BIT8 VSSD) %vd(DAC_BIT7 VSSD) %vd(DAC_BIT6 VSSD) %vd(DAC_BIT5 VSSD) %vd(DAC_BIT4 VSSD)
+  %vd(DAC_BIT3 VSSD) %vd(DAC_BIT2 VSSD) %vd(DAC_BIT1 VSSD) %vd(DAC_BIT0 VSSD)] bowsar_logic_out
aout_ctl [d_dac_trk_late d_dac_rst d_cmp_en d_amp_en d_sel1 d_sel2 d_dump1_late d_dump2 d_cal_open d_vg_rst
+  d_hold_con d_hold_trk_late d_cal_tie d_tgt_step d_tgt_neg]
+ [%vd(DAC_TRK VSSD) %vd(DAC_RST VSSD) %vd(CMP_EN VSSD) %vd(AMP_EN VSSD) %vd(SEL1 VSSD) %vd(SEL2 VSSD)
+  %vd(DUMP1 VSSD) %vd(DUMP2 VSSD) %vd(CAL_OPEN VSSD) %vd(VG_RST VSSD) %vd(HOLD_CON VSSD)
+  %vd(HOLD_TRK VSSD) %vd(CAL_TIE VSSD) %vd(TGT_STEP VSSD) %vd(TGT_NEG VSSD)] bowsar_logic_out
aout_trim [d_trim4 d_trim3 d_trim2 d_trim1 d_trim0]
+ [%vd(TRIM4 VSSD) %vd(TRIM3 VSSD) %vd(TRIM2 VSSD) %vd(TRIM1 VSSD) %vd(TRIM0 VSSD)] bowsar_logic_out
aout_dout [d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_dout_valid d_cal_done]
+ [%vd(DOUT8 VSSD) %vd(DOUT7 VSSD) %vd(DOUT6 VSSD) %vd(DOUT5 VSSD) %vd(DOUT4 VSSD) %vd(DOUT3 VSSD)
+  %vd(DOUT2 VSSD) %vd(DOUT1 VSSD) %vd(DOUT0 VSSD) %vd(DOUT_VALID VSSD) %vd(CAL_DONE VSSD)] bowsar_logic_out
aout_trim_out [d_trim_out4 d_trim_out3 d_trim_out2 d_trim_out1 d_trim_out0]
+ [%vd(TRIM_OUT4 VSSD) %vd(TRIM_OUT3 VSSD) %vd(TRIM_OUT2 VSSD) %vd(TRIM_OUT1 VSSD) %vd(TRIM_OUT0 VSSD)]
+ bowsar_logic_out
.ends bowsar_logic
