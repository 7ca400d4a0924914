* Bowsar macro
.include bowsar_logic.sp

.subckt bowsar VDDA VSSA VDDD VSSD VREFP VREFN VCM IBIAS INP INN CLK RST_N TRIM_BYPASS
+ TRIM_IN4 TRIM_IN3 TRIM_IN2 TRIM_IN1 TRIM_IN0
+ DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DOUT_VALID CAL_DONE
+ TRIM_OUT4 TRIM_OUT3 TRIM_OUT2 TRIM_OUT1 TRIM_OUT0

* DAC
xdac VDDA VSSA VREFP VREFN VCM INP INN topp topn dac_trk dac_rst
+ dac_bit8 dac_bit7 dac_bit6 dac_bit5 dac_bit4 dac_bit3 dac_bit2 dac_bit1 dac_bit0 sar_dac

* COMPARATOR AND CLOCK BUFFER
xcmp VDDA VSSA CLK cko cmp_en topp topn fp fn cmp comparator

* LOOP FILTER
xloop_switches VDDA VSSA VCM VREFP VREFN topp topn fp fn amp_en sel1 sel2 dump1 dump2 cal_open
+ vg_rst hold_con hold_trk cal_tie tgt_step tgt_neg s1on s2on outp outn x1p x1n o1p o1n
+ x2p x2n o2p o2n cs1p cs1n cs2ap cs2an cs2tp cs2tn cs2dp cs2dn cs2bp cs2bn hp hn hqp hqn tp tn ccp ccn loop_switches
xloop_core VDDA VSSA IBIAS amp_en trim4 trim3 trim2 trim1 trim0 VCM s1on s2on outp outn
+ x1p x1n o1p o1n x2p x2n o2p o2n cs1p cs1n cs2ap cs2an cs2tp cs2tn cs2dp cs2dn
+ cs2bp cs2bn hp hn hqp hqn tp tn fp fn ccp ccn loop_core

* SEQUENCER
xlogic VDDD VSSD cko RST_N cmp TRIM_BYPASS TRIM_IN4 TRIM_IN3 TRIM_IN2 TRIM_IN1 TRIM_IN0
+ dac_bit8 dac_bit7 dac_bit6 dac_bit5 dac_bit4 dac_bit3 dac_bit2 dac_bit1 dac_bit0
+ dac_trk dac_rst cmp_en amp_en sel1 sel2 dump1 dump2 cal_open vg_rst
+ hold_con hold_trk cal_tie tgt_step tgt_neg trim4 trim3 trim2 trim1 trim0
+ DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DOUT_VALID CAL_DONE
+ TRIM_OUT4 TRIM_OUT3 TRIM_OUT2 TRIM_OUT1 TRIM_OUT0 bowsar_logic

* WIRE LOADS BETWEEN BLOCKS
cw_topp topp VSSA 60f ; top-plate route from the array to the comparator and loop switches
cw_topn topn VSSA 60f
cw_cmp cmp VSSA 5f
cw_cko cko VSSA 10f
cw_fp fp VSSA 15f ; hold node route from loop_core to the comparator's second pair, 70 um
cw_fn fn VSSA 15f
cw_ibias IBIAS VSSA 20f ; bias route from the macro pin to loop_core
.ends bowsar
