* Bowsar SAR DAC

.subckt sar_dac_inv in out vdd vss wn=0.3u wp=0.6u nlen=0.13u plen=0.13u
xn out in vss vss sg13_lv_nmos w={wn} l={nlen} as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)}
xp out in vdd vdd sg13_lv_pmos w={wp} l={plen} as={wp*0.3u} ad={wp*0.3u} ps={2*(wp+0.3u)} pd={2*(wp+0.3u)}
.ends sar_dac_inv

.subckt sar_dac_nand2 a b out vdd vss wn=0.3u wp=0.6u
xn1 out a s1 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)}
xn2 s1 b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)}
xp1 out a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.3u} ad={wp*0.3u} ps={2*(wp+0.3u)} pd={2*(wp+0.3u)}
xp2 out b vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.3u} ad={wp*0.3u} ps={2*(wp+0.3u)} pd={2*(wp+0.3u)}
.ends sar_dac_nand2

* Bottom-plate switches of one side and one bit. wt is the transmission gate,
* wrp the pmos to VREFP and wrn the nmos to VREFN.
.subckt sar_dac_switch bot vin vrefp vrefn tgn tgp refp_g refn_g vdd vss wt=0.15u wrp=0.15u wrn=0.15u
xtn bot tgn vin vss sg13_lv_nmos w={wt} l=0.13u as={wt*0.3u} ad={wt*0.3u} ps={2*(wt+0.3u)} pd={2*(wt+0.3u)}
xtp bot tgp vin vdd sg13_lv_pmos w={wt} l=0.13u as={wt*0.3u} ad={wt*0.3u} ps={2*(wt+0.3u)} pd={2*(wt+0.3u)}
xrp bot refp_g vrefp vdd sg13_lv_pmos w={wrp} l=0.13u as={wrp*0.3u} ad={wrp*0.3u} ps={2*(wrp+0.3u)} pd={2*(wrp+0.3u)}
xrn bot refn_g vrefn vss sg13_lv_nmos w={wrn} l=0.13u as={wrn*0.3u} ad={wrn*0.3u} ps={2*(wrn+0.3u)} pd={2*(wrn+0.3u)}
.ends sar_dac_switch

* One bit. The input inverter's output is split into x, the gate line of the
* P side's VREFP pmos, and y, the gate line of its VREFN nmos, and the N side
* takes their inverses. With en high a slow link joins x and y. A switch that
* turns off is driven straight from the inverter, and a switch that turns on
* waits for the link, so each bit breaks before it makes and no bottom plate
* moves within 1 ns of the edge that changed B. With en low x is held high
* and y low, which opens all four reference switches of the bit.
.subckt sar_dac_bit b botp botn inp inn vrefp vrefn en en_n tgn tgp vdd vss wt=0.15u wrp=0.15u wrn=0.15u link=7u
* INPUT INVERTER
xpi x b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xni y b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* LINK
* The long channel is the delay: 1.2 ns at ff on the lightest line, 6.3 ns
* at ss on the heaviest (char/dac_make.sp).
xln x en y vss sg13_lv_nmos w=0.15u l={link} as=0.045p ad=0.045p ps=0.9u pd=0.9u
xlp x en_n y vdd sg13_lv_pmos w=0.15u l={link} as=0.045p ad=0.045p ps=0.9u pd=0.9u

* TRACKING STATE
xpu x en vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xpd y en_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* N SIDE GATE LINES
xh x h vdd vss sar_dac_inv
xk y k vdd vss sar_dac_inv

* SWITCHES
xswp botp inp vrefp vrefn tgn tgp x y vdd vss sar_dac_switch wt={wt} wrp={wrp} wrn={wrn}
xswn botn inn vrefp vrefn tgn tgp k h vdd vss sar_dac_switch wt={wt} wrp={wrp} wrn={wrn}
.ends sar_dac_bit

.subckt sar_dac VDDA VSSA VREFP VREFN VCM INP INN TOPP TOPN TRK RST B8 B7 B6 B5 B4 B3 B2 B1 B0

* TOP PLATE RESET
* The weak pmos delays the rising edge of rst_g, so the top switch closes
* well after the edge that raised RST. Cs1 of the loop filter leaves the top
* plates on that edge and must not see the reset. The falling edge is fast.
xrst1 RST rst_n VDDA VSSA sar_dac_inv
xrst2 rst_n rst_g VDDA VSSA sar_dac_inv wn=1.2u wp=0.15u plen=0.5u  ; closes the top switch 3.2 ns (fast_hot) to 5.9 ns (slow_cold) after RST
* 16 um because a full-scale step at tracking start kicks a top plate well
* above VCM, where the switch sees only VDDA - VCM of gate drive. At
* slow_cold 8 um left a top plate 33 LSB off VCM at the end of tracking.
xtopp TOPP rst_g VCM VSSA sg13_lv_nmos w=16u l=0.13u as=4.8p ad=4.8p ps=32.6u pd=32.6u
xtopn TOPN rst_g VCM VSSA sg13_lv_nmos w=16u l=0.13u as=4.8p ad=4.8p ps=32.6u pd=32.6u

* TRACK LINE
* The transmission gates close with rst_g and trk_d both high and open as
* soon as either falls. trk_d is TRK delayed by 5 to 10 ns on the way up and
* about 12 ns on the way down (weak devices into a unit cap), so the gates
* close only after every bit has let go of its references, and a TRK that
* falls up to about 12 ns ahead of RST still leaves the gates to rst_g, which
* releases the top plates first. The bits stay off (en low) while TRK is
* high or the gates are closed.
xtrk1 TRK trk_n VDDA VSSA sar_dac_inv
xtrk2 trk_n trk_d VDDA VSSA sar_dac_inv wn=0.15u wp=0.15u nlen=8u plen=1u
xtrkc trk_d VSSA cap_cmim w=5u l=5u
xtrk3 rst_g trk_d tgp VDDA VSSA sar_dac_nand2 wn=1u wp=3u  ; 33 um of transmission-gate pmos
xtrk4 tgp tgn VDDA VSSA sar_dac_inv wn=1u wp=2u
xtrk5 trk_n tgp en_n VDDA VSSA sar_dac_nand2 wn=0.6u wp=0.6u
xtrk6 en_n en VDDA VSSA sar_dac_inv wn=0.6u wp=1.2u
cw_tgn tgn 0 20f  ; gate line along the bottom-plate switch row
cw_tgp tgp 0 20f  ; gate line along the bottom-plate switch row
cw_en en 0 20f  ; link and pull-up gate line along the bit drivers
cw_en_n en_n 0 20f  ; link and pull-down gate line along the bit drivers

* BITS
* Switch widths scale with the bit so that every bit has the same RC (about
* 6 ns at tt), down to the minimum width.
xb8 B8 botp8 botn8 INP INN VREFP VREFN en en_n tgn tgp VDDA VSSA sar_dac_bit wt=8u wrp=4u wrn=1u
xb7 B7 botp7 botn7 INP INN VREFP VREFN en en_n tgn tgp VDDA VSSA sar_dac_bit wt=4u wrp=2u wrn=0.5u
xb6 B6 botp6 botn6 INP INN VREFP VREFN en en_n tgn tgp VDDA VSSA sar_dac_bit wt=2u wrp=1u wrn=0.25u
xb5 B5 botp5 botn5 INP INN VREFP VREFN en en_n tgn tgp VDDA VSSA sar_dac_bit wt=1u wrp=0.5u wrn=0.15u
xb4 B4 botp4 botn4 INP INN VREFP VREFN en en_n tgn tgp VDDA VSSA sar_dac_bit wt=0.5u wrp=0.25u wrn=0.15u
xb3 B3 botp3 botn3 INP INN VREFP VREFN en en_n tgn tgp VDDA VSSA sar_dac_bit wt=0.25u wrp=0.15u wrn=0.15u
xb2 B2 botp2 botn2 INP INN VREFP VREFN en en_n tgn tgp VDDA VSSA sar_dac_bit
xb1 B1 botp1 botn1 INP INN VREFP VREFN en en_n tgn tgp VDDA VSSA sar_dac_bit
xb0 B0 botp0 botn0 INP INN VREFP VREFN en en_n tgn tgp VDDA VSSA sar_dac_bit

* DUMMY
* The P dummy rests on VREFN and the N dummy on VREFP whenever the
* transmission gates are open, so the gate lines themselves drive them.
xdtnp botpd tgn INP VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xdtpp botpd tgp INP VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xdrn botpd tgp VREFN VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xdtnn botnd tgn INN VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xdtpn botnd tgp INN VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u
xdrp botnd tgn VREFP VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.045p ad=0.045p ps=0.9u pd=0.9u

* WIRE LOADS
cw_topp TOPP 0 200f  ; top-plate route across the array and to the comparator
cw_topn TOPN 0 200f  ; top-plate route across the array and to the comparator

* UNIT CAPACITORS
* Written by tools/gen_dac.py, one kit instance a unit so that every unit
* draws its own mismatch and area and perimeter scale together.
XCP8_0 TOPP botp8 cap_cmim w=5u l=5u
XCP8_1 TOPP botp8 cap_cmim w=5u l=5u
XCP8_2 TOPP botp8 cap_cmim w=5u l=5u
XCP8_3 TOPP botp8 cap_cmim w=5u l=5u
XCP8_4 TOPP botp8 cap_cmim w=5u l=5u
XCP8_5 TOPP botp8 cap_cmim w=5u l=5u
XCP8_6 TOPP botp8 cap_cmim w=5u l=5u
XCP8_7 TOPP botp8 cap_cmim w=5u l=5u
XCP8_8 TOPP botp8 cap_cmim w=5u l=5u
XCP8_9 TOPP botp8 cap_cmim w=5u l=5u
XCP8_10 TOPP botp8 cap_cmim w=5u l=5u
XCP8_11 TOPP botp8 cap_cmim w=5u l=5u
XCP8_12 TOPP botp8 cap_cmim w=5u l=5u
XCP8_13 TOPP botp8 cap_cmim w=5u l=5u
XCP8_14 TOPP botp8 cap_cmim w=5u l=5u
XCP8_15 TOPP botp8 cap_cmim w=5u l=5u
XCP8_16 TOPP botp8 cap_cmim w=5u l=5u
XCP8_17 TOPP botp8 cap_cmim w=5u l=5u
XCP8_18 TOPP botp8 cap_cmim w=5u l=5u
XCP8_19 TOPP botp8 cap_cmim w=5u l=5u
XCP8_20 TOPP botp8 cap_cmim w=5u l=5u
XCP8_21 TOPP botp8 cap_cmim w=5u l=5u
XCP8_22 TOPP botp8 cap_cmim w=5u l=5u
XCP8_23 TOPP botp8 cap_cmim w=5u l=5u
XCP8_24 TOPP botp8 cap_cmim w=5u l=5u
XCP8_25 TOPP botp8 cap_cmim w=5u l=5u
XCP8_26 TOPP botp8 cap_cmim w=5u l=5u
XCP8_27 TOPP botp8 cap_cmim w=5u l=5u
XCP8_28 TOPP botp8 cap_cmim w=5u l=5u
XCP8_29 TOPP botp8 cap_cmim w=5u l=5u
XCP8_30 TOPP botp8 cap_cmim w=5u l=5u
XCP8_31 TOPP botp8 cap_cmim w=5u l=5u
XCP8_32 TOPP botp8 cap_cmim w=5u l=5u
XCP8_33 TOPP botp8 cap_cmim w=5u l=5u
XCP8_34 TOPP botp8 cap_cmim w=5u l=5u
XCP8_35 TOPP botp8 cap_cmim w=5u l=5u
XCP8_36 TOPP botp8 cap_cmim w=5u l=5u
XCP8_37 TOPP botp8 cap_cmim w=5u l=5u
XCP8_38 TOPP botp8 cap_cmim w=5u l=5u
XCP8_39 TOPP botp8 cap_cmim w=5u l=5u
XCP8_40 TOPP botp8 cap_cmim w=5u l=5u
XCP8_41 TOPP botp8 cap_cmim w=5u l=5u
XCP8_42 TOPP botp8 cap_cmim w=5u l=5u
XCP8_43 TOPP botp8 cap_cmim w=5u l=5u
XCP8_44 TOPP botp8 cap_cmim w=5u l=5u
XCP8_45 TOPP botp8 cap_cmim w=5u l=5u
XCP8_46 TOPP botp8 cap_cmim w=5u l=5u
XCP8_47 TOPP botp8 cap_cmim w=5u l=5u
XCP8_48 TOPP botp8 cap_cmim w=5u l=5u
XCP8_49 TOPP botp8 cap_cmim w=5u l=5u
XCP8_50 TOPP botp8 cap_cmim w=5u l=5u
XCP8_51 TOPP botp8 cap_cmim w=5u l=5u
XCP8_52 TOPP botp8 cap_cmim w=5u l=5u
XCP8_53 TOPP botp8 cap_cmim w=5u l=5u
XCP8_54 TOPP botp8 cap_cmim w=5u l=5u
XCP8_55 TOPP botp8 cap_cmim w=5u l=5u
XCP8_56 TOPP botp8 cap_cmim w=5u l=5u
XCP8_57 TOPP botp8 cap_cmim w=5u l=5u
XCP8_58 TOPP botp8 cap_cmim w=5u l=5u
XCP8_59 TOPP botp8 cap_cmim w=5u l=5u
XCP8_60 TOPP botp8 cap_cmim w=5u l=5u
XCP8_61 TOPP botp8 cap_cmim w=5u l=5u
XCP8_62 TOPP botp8 cap_cmim w=5u l=5u
XCP8_63 TOPP botp8 cap_cmim w=5u l=5u
XCP8_64 TOPP botp8 cap_cmim w=5u l=5u
XCP8_65 TOPP botp8 cap_cmim w=5u l=5u
XCP8_66 TOPP botp8 cap_cmim w=5u l=5u
XCP8_67 TOPP botp8 cap_cmim w=5u l=5u
XCP8_68 TOPP botp8 cap_cmim w=5u l=5u
XCP8_69 TOPP botp8 cap_cmim w=5u l=5u
XCP8_70 TOPP botp8 cap_cmim w=5u l=5u
XCP8_71 TOPP botp8 cap_cmim w=5u l=5u
XCP8_72 TOPP botp8 cap_cmim w=5u l=5u
XCP8_73 TOPP botp8 cap_cmim w=5u l=5u
XCP8_74 TOPP botp8 cap_cmim w=5u l=5u
XCP8_75 TOPP botp8 cap_cmim w=5u l=5u
XCP8_76 TOPP botp8 cap_cmim w=5u l=5u
XCP8_77 TOPP botp8 cap_cmim w=5u l=5u
XCP8_78 TOPP botp8 cap_cmim w=5u l=5u
XCP8_79 TOPP botp8 cap_cmim w=5u l=5u
XCP8_80 TOPP botp8 cap_cmim w=5u l=5u
XCP8_81 TOPP botp8 cap_cmim w=5u l=5u
XCP8_82 TOPP botp8 cap_cmim w=5u l=5u
XCP8_83 TOPP botp8 cap_cmim w=5u l=5u
XCP8_84 TOPP botp8 cap_cmim w=5u l=5u
XCP8_85 TOPP botp8 cap_cmim w=5u l=5u
XCP8_86 TOPP botp8 cap_cmim w=5u l=5u
XCP8_87 TOPP botp8 cap_cmim w=5u l=5u
XCP8_88 TOPP botp8 cap_cmim w=5u l=5u
XCP8_89 TOPP botp8 cap_cmim w=5u l=5u
XCP8_90 TOPP botp8 cap_cmim w=5u l=5u
XCP8_91 TOPP botp8 cap_cmim w=5u l=5u
XCP8_92 TOPP botp8 cap_cmim w=5u l=5u
XCP8_93 TOPP botp8 cap_cmim w=5u l=5u
XCP8_94 TOPP botp8 cap_cmim w=5u l=5u
XCP8_95 TOPP botp8 cap_cmim w=5u l=5u
XCP8_96 TOPP botp8 cap_cmim w=5u l=5u
XCP8_97 TOPP botp8 cap_cmim w=5u l=5u
XCP8_98 TOPP botp8 cap_cmim w=5u l=5u
XCP8_99 TOPP botp8 cap_cmim w=5u l=5u
XCP8_100 TOPP botp8 cap_cmim w=5u l=5u
XCP8_101 TOPP botp8 cap_cmim w=5u l=5u
XCP8_102 TOPP botp8 cap_cmim w=5u l=5u
XCP8_103 TOPP botp8 cap_cmim w=5u l=5u
XCP8_104 TOPP botp8 cap_cmim w=5u l=5u
XCP8_105 TOPP botp8 cap_cmim w=5u l=5u
XCP8_106 TOPP botp8 cap_cmim w=5u l=5u
XCP8_107 TOPP botp8 cap_cmim w=5u l=5u
XCP8_108 TOPP botp8 cap_cmim w=5u l=5u
XCP8_109 TOPP botp8 cap_cmim w=5u l=5u
XCP8_110 TOPP botp8 cap_cmim w=5u l=5u
XCP8_111 TOPP botp8 cap_cmim w=5u l=5u
XCP8_112 TOPP botp8 cap_cmim w=5u l=5u
XCP8_113 TOPP botp8 cap_cmim w=5u l=5u
XCP8_114 TOPP botp8 cap_cmim w=5u l=5u
XCP8_115 TOPP botp8 cap_cmim w=5u l=5u
XCP8_116 TOPP botp8 cap_cmim w=5u l=5u
XCP8_117 TOPP botp8 cap_cmim w=5u l=5u
XCP8_118 TOPP botp8 cap_cmim w=5u l=5u
XCP8_119 TOPP botp8 cap_cmim w=5u l=5u
XCP8_120 TOPP botp8 cap_cmim w=5u l=5u
XCP8_121 TOPP botp8 cap_cmim w=5u l=5u
XCP8_122 TOPP botp8 cap_cmim w=5u l=5u
XCP8_123 TOPP botp8 cap_cmim w=5u l=5u
XCP8_124 TOPP botp8 cap_cmim w=5u l=5u
XCP8_125 TOPP botp8 cap_cmim w=5u l=5u
XCP8_126 TOPP botp8 cap_cmim w=5u l=5u
XCP8_127 TOPP botp8 cap_cmim w=5u l=5u
XCP8_128 TOPP botp8 cap_cmim w=5u l=5u
XCP8_129 TOPP botp8 cap_cmim w=5u l=5u
XCP8_130 TOPP botp8 cap_cmim w=5u l=5u
XCP8_131 TOPP botp8 cap_cmim w=5u l=5u
XCP8_132 TOPP botp8 cap_cmim w=5u l=5u
XCP8_133 TOPP botp8 cap_cmim w=5u l=5u
XCP8_134 TOPP botp8 cap_cmim w=5u l=5u
XCP8_135 TOPP botp8 cap_cmim w=5u l=5u
XCP8_136 TOPP botp8 cap_cmim w=5u l=5u
XCP8_137 TOPP botp8 cap_cmim w=5u l=5u
XCP8_138 TOPP botp8 cap_cmim w=5u l=5u
XCP8_139 TOPP botp8 cap_cmim w=5u l=5u
XCP8_140 TOPP botp8 cap_cmim w=5u l=5u
XCP8_141 TOPP botp8 cap_cmim w=5u l=5u
XCP8_142 TOPP botp8 cap_cmim w=5u l=5u
XCP8_143 TOPP botp8 cap_cmim w=5u l=5u
XCP8_144 TOPP botp8 cap_cmim w=5u l=5u
XCP8_145 TOPP botp8 cap_cmim w=5u l=5u
XCP8_146 TOPP botp8 cap_cmim w=5u l=5u
XCP8_147 TOPP botp8 cap_cmim w=5u l=5u
XCP8_148 TOPP botp8 cap_cmim w=5u l=5u
XCP8_149 TOPP botp8 cap_cmim w=5u l=5u
XCP8_150 TOPP botp8 cap_cmim w=5u l=5u
XCP8_151 TOPP botp8 cap_cmim w=5u l=5u
XCP8_152 TOPP botp8 cap_cmim w=5u l=5u
XCP8_153 TOPP botp8 cap_cmim w=5u l=5u
XCP8_154 TOPP botp8 cap_cmim w=5u l=5u
XCP8_155 TOPP botp8 cap_cmim w=5u l=5u
XCP8_156 TOPP botp8 cap_cmim w=5u l=5u
XCP8_157 TOPP botp8 cap_cmim w=5u l=5u
XCP8_158 TOPP botp8 cap_cmim w=5u l=5u
XCP8_159 TOPP botp8 cap_cmim w=5u l=5u
XCP8_160 TOPP botp8 cap_cmim w=5u l=5u
XCP8_161 TOPP botp8 cap_cmim w=5u l=5u
XCP8_162 TOPP botp8 cap_cmim w=5u l=5u
XCP8_163 TOPP botp8 cap_cmim w=5u l=5u
XCP8_164 TOPP botp8 cap_cmim w=5u l=5u
XCP8_165 TOPP botp8 cap_cmim w=5u l=5u
XCP8_166 TOPP botp8 cap_cmim w=5u l=5u
XCP8_167 TOPP botp8 cap_cmim w=5u l=5u
XCP8_168 TOPP botp8 cap_cmim w=5u l=5u
XCP8_169 TOPP botp8 cap_cmim w=5u l=5u
XCP8_170 TOPP botp8 cap_cmim w=5u l=5u
XCP8_171 TOPP botp8 cap_cmim w=5u l=5u
XCP8_172 TOPP botp8 cap_cmim w=5u l=5u
XCP8_173 TOPP botp8 cap_cmim w=5u l=5u
XCP8_174 TOPP botp8 cap_cmim w=5u l=5u
XCP8_175 TOPP botp8 cap_cmim w=5u l=5u
XCP8_176 TOPP botp8 cap_cmim w=5u l=5u
XCP8_177 TOPP botp8 cap_cmim w=5u l=5u
XCP8_178 TOPP botp8 cap_cmim w=5u l=5u
XCP8_179 TOPP botp8 cap_cmim w=5u l=5u
XCP8_180 TOPP botp8 cap_cmim w=5u l=5u
XCP8_181 TOPP botp8 cap_cmim w=5u l=5u
XCP8_182 TOPP botp8 cap_cmim w=5u l=5u
XCP8_183 TOPP botp8 cap_cmim w=5u l=5u
XCP8_184 TOPP botp8 cap_cmim w=5u l=5u
XCP8_185 TOPP botp8 cap_cmim w=5u l=5u
XCP8_186 TOPP botp8 cap_cmim w=5u l=5u
XCP8_187 TOPP botp8 cap_cmim w=5u l=5u
XCP8_188 TOPP botp8 cap_cmim w=5u l=5u
XCP8_189 TOPP botp8 cap_cmim w=5u l=5u
XCP8_190 TOPP botp8 cap_cmim w=5u l=5u
XCP8_191 TOPP botp8 cap_cmim w=5u l=5u
XCP8_192 TOPP botp8 cap_cmim w=5u l=5u
XCP8_193 TOPP botp8 cap_cmim w=5u l=5u
XCP8_194 TOPP botp8 cap_cmim w=5u l=5u
XCP8_195 TOPP botp8 cap_cmim w=5u l=5u
XCP8_196 TOPP botp8 cap_cmim w=5u l=5u
XCP8_197 TOPP botp8 cap_cmim w=5u l=5u
XCP8_198 TOPP botp8 cap_cmim w=5u l=5u
XCP8_199 TOPP botp8 cap_cmim w=5u l=5u
XCP8_200 TOPP botp8 cap_cmim w=5u l=5u
XCP8_201 TOPP botp8 cap_cmim w=5u l=5u
XCP8_202 TOPP botp8 cap_cmim w=5u l=5u
XCP8_203 TOPP botp8 cap_cmim w=5u l=5u
XCP8_204 TOPP botp8 cap_cmim w=5u l=5u
XCP8_205 TOPP botp8 cap_cmim w=5u l=5u
XCP8_206 TOPP botp8 cap_cmim w=5u l=5u
XCP8_207 TOPP botp8 cap_cmim w=5u l=5u
XCP8_208 TOPP botp8 cap_cmim w=5u l=5u
XCP8_209 TOPP botp8 cap_cmim w=5u l=5u
XCP8_210 TOPP botp8 cap_cmim w=5u l=5u
XCP8_211 TOPP botp8 cap_cmim w=5u l=5u
XCP8_212 TOPP botp8 cap_cmim w=5u l=5u
XCP8_213 TOPP botp8 cap_cmim w=5u l=5u
XCP8_214 TOPP botp8 cap_cmim w=5u l=5u
XCP8_215 TOPP botp8 cap_cmim w=5u l=5u
XCP8_216 TOPP botp8 cap_cmim w=5u l=5u
XCP8_217 TOPP botp8 cap_cmim w=5u l=5u
XCP8_218 TOPP botp8 cap_cmim w=5u l=5u
XCP8_219 TOPP botp8 cap_cmim w=5u l=5u
XCP8_220 TOPP botp8 cap_cmim w=5u l=5u
XCP8_221 TOPP botp8 cap_cmim w=5u l=5u
XCP8_222 TOPP botp8 cap_cmim w=5u l=5u
XCP8_223 TOPP botp8 cap_cmim w=5u l=5u
XCP8_224 TOPP botp8 cap_cmim w=5u l=5u
XCP8_225 TOPP botp8 cap_cmim w=5u l=5u
XCP8_226 TOPP botp8 cap_cmim w=5u l=5u
XCP8_227 TOPP botp8 cap_cmim w=5u l=5u
XCP8_228 TOPP botp8 cap_cmim w=5u l=5u
XCP8_229 TOPP botp8 cap_cmim w=5u l=5u
XCP8_230 TOPP botp8 cap_cmim w=5u l=5u
XCP8_231 TOPP botp8 cap_cmim w=5u l=5u
XCP8_232 TOPP botp8 cap_cmim w=5u l=5u
XCP8_233 TOPP botp8 cap_cmim w=5u l=5u
XCP8_234 TOPP botp8 cap_cmim w=5u l=5u
XCP8_235 TOPP botp8 cap_cmim w=5u l=5u
XCP8_236 TOPP botp8 cap_cmim w=5u l=5u
XCP8_237 TOPP botp8 cap_cmim w=5u l=5u
XCP8_238 TOPP botp8 cap_cmim w=5u l=5u
XCP8_239 TOPP botp8 cap_cmim w=5u l=5u
XCP8_240 TOPP botp8 cap_cmim w=5u l=5u
XCP8_241 TOPP botp8 cap_cmim w=5u l=5u
XCP8_242 TOPP botp8 cap_cmim w=5u l=5u
XCP8_243 TOPP botp8 cap_cmim w=5u l=5u
XCP8_244 TOPP botp8 cap_cmim w=5u l=5u
XCP8_245 TOPP botp8 cap_cmim w=5u l=5u
XCP8_246 TOPP botp8 cap_cmim w=5u l=5u
XCP8_247 TOPP botp8 cap_cmim w=5u l=5u
XCP8_248 TOPP botp8 cap_cmim w=5u l=5u
XCP8_249 TOPP botp8 cap_cmim w=5u l=5u
XCP8_250 TOPP botp8 cap_cmim w=5u l=5u
XCP8_251 TOPP botp8 cap_cmim w=5u l=5u
XCP8_252 TOPP botp8 cap_cmim w=5u l=5u
XCP8_253 TOPP botp8 cap_cmim w=5u l=5u
XCP8_254 TOPP botp8 cap_cmim w=5u l=5u
XCP8_255 TOPP botp8 cap_cmim w=5u l=5u
XCP7_0 TOPP botp7 cap_cmim w=5u l=5u
XCP7_1 TOPP botp7 cap_cmim w=5u l=5u
XCP7_2 TOPP botp7 cap_cmim w=5u l=5u
XCP7_3 TOPP botp7 cap_cmim w=5u l=5u
XCP7_4 TOPP botp7 cap_cmim w=5u l=5u
XCP7_5 TOPP botp7 cap_cmim w=5u l=5u
XCP7_6 TOPP botp7 cap_cmim w=5u l=5u
XCP7_7 TOPP botp7 cap_cmim w=5u l=5u
XCP7_8 TOPP botp7 cap_cmim w=5u l=5u
XCP7_9 TOPP botp7 cap_cmim w=5u l=5u
XCP7_10 TOPP botp7 cap_cmim w=5u l=5u
XCP7_11 TOPP botp7 cap_cmim w=5u l=5u
XCP7_12 TOPP botp7 cap_cmim w=5u l=5u
XCP7_13 TOPP botp7 cap_cmim w=5u l=5u
XCP7_14 TOPP botp7 cap_cmim w=5u l=5u
XCP7_15 TOPP botp7 cap_cmim w=5u l=5u
XCP7_16 TOPP botp7 cap_cmim w=5u l=5u
XCP7_17 TOPP botp7 cap_cmim w=5u l=5u
XCP7_18 TOPP botp7 cap_cmim w=5u l=5u
XCP7_19 TOPP botp7 cap_cmim w=5u l=5u
XCP7_20 TOPP botp7 cap_cmim w=5u l=5u
XCP7_21 TOPP botp7 cap_cmim w=5u l=5u
XCP7_22 TOPP botp7 cap_cmim w=5u l=5u
XCP7_23 TOPP botp7 cap_cmim w=5u l=5u
XCP7_24 TOPP botp7 cap_cmim w=5u l=5u
XCP7_25 TOPP botp7 cap_cmim w=5u l=5u
XCP7_26 TOPP botp7 cap_cmim w=5u l=5u
XCP7_27 TOPP botp7 cap_cmim w=5u l=5u
XCP7_28 TOPP botp7 cap_cmim w=5u l=5u
XCP7_29 TOPP botp7 cap_cmim w=5u l=5u
XCP7_30 TOPP botp7 cap_cmim w=5u l=5u
XCP7_31 TOPP botp7 cap_cmim w=5u l=5u
XCP7_32 TOPP botp7 cap_cmim w=5u l=5u
XCP7_33 TOPP botp7 cap_cmim w=5u l=5u
XCP7_34 TOPP botp7 cap_cmim w=5u l=5u
XCP7_35 TOPP botp7 cap_cmim w=5u l=5u
XCP7_36 TOPP botp7 cap_cmim w=5u l=5u
XCP7_37 TOPP botp7 cap_cmim w=5u l=5u
XCP7_38 TOPP botp7 cap_cmim w=5u l=5u
XCP7_39 TOPP botp7 cap_cmim w=5u l=5u
XCP7_40 TOPP botp7 cap_cmim w=5u l=5u
XCP7_41 TOPP botp7 cap_cmim w=5u l=5u
XCP7_42 TOPP botp7 cap_cmim w=5u l=5u
XCP7_43 TOPP botp7 cap_cmim w=5u l=5u
XCP7_44 TOPP botp7 cap_cmim w=5u l=5u
XCP7_45 TOPP botp7 cap_cmim w=5u l=5u
XCP7_46 TOPP botp7 cap_cmim w=5u l=5u
XCP7_47 TOPP botp7 cap_cmim w=5u l=5u
XCP7_48 TOPP botp7 cap_cmim w=5u l=5u
XCP7_49 TOPP botp7 cap_cmim w=5u l=5u
XCP7_50 TOPP botp7 cap_cmim w=5u l=5u
XCP7_51 TOPP botp7 cap_cmim w=5u l=5u
XCP7_52 TOPP botp7 cap_cmim w=5u l=5u
XCP7_53 TOPP botp7 cap_cmim w=5u l=5u
XCP7_54 TOPP botp7 cap_cmim w=5u l=5u
XCP7_55 TOPP botp7 cap_cmim w=5u l=5u
XCP7_56 TOPP botp7 cap_cmim w=5u l=5u
XCP7_57 TOPP botp7 cap_cmim w=5u l=5u
XCP7_58 TOPP botp7 cap_cmim w=5u l=5u
XCP7_59 TOPP botp7 cap_cmim w=5u l=5u
XCP7_60 TOPP botp7 cap_cmim w=5u l=5u
XCP7_61 TOPP botp7 cap_cmim w=5u l=5u
XCP7_62 TOPP botp7 cap_cmim w=5u l=5u
XCP7_63 TOPP botp7 cap_cmim w=5u l=5u
XCP7_64 TOPP botp7 cap_cmim w=5u l=5u
XCP7_65 TOPP botp7 cap_cmim w=5u l=5u
XCP7_66 TOPP botp7 cap_cmim w=5u l=5u
XCP7_67 TOPP botp7 cap_cmim w=5u l=5u
XCP7_68 TOPP botp7 cap_cmim w=5u l=5u
XCP7_69 TOPP botp7 cap_cmim w=5u l=5u
XCP7_70 TOPP botp7 cap_cmim w=5u l=5u
XCP7_71 TOPP botp7 cap_cmim w=5u l=5u
XCP7_72 TOPP botp7 cap_cmim w=5u l=5u
XCP7_73 TOPP botp7 cap_cmim w=5u l=5u
XCP7_74 TOPP botp7 cap_cmim w=5u l=5u
XCP7_75 TOPP botp7 cap_cmim w=5u l=5u
XCP7_76 TOPP botp7 cap_cmim w=5u l=5u
XCP7_77 TOPP botp7 cap_cmim w=5u l=5u
XCP7_78 TOPP botp7 cap_cmim w=5u l=5u
XCP7_79 TOPP botp7 cap_cmim w=5u l=5u
XCP7_80 TOPP botp7 cap_cmim w=5u l=5u
XCP7_81 TOPP botp7 cap_cmim w=5u l=5u
XCP7_82 TOPP botp7 cap_cmim w=5u l=5u
XCP7_83 TOPP botp7 cap_cmim w=5u l=5u
XCP7_84 TOPP botp7 cap_cmim w=5u l=5u
XCP7_85 TOPP botp7 cap_cmim w=5u l=5u
XCP7_86 TOPP botp7 cap_cmim w=5u l=5u
XCP7_87 TOPP botp7 cap_cmim w=5u l=5u
XCP7_88 TOPP botp7 cap_cmim w=5u l=5u
XCP7_89 TOPP botp7 cap_cmim w=5u l=5u
XCP7_90 TOPP botp7 cap_cmim w=5u l=5u
XCP7_91 TOPP botp7 cap_cmim w=5u l=5u
XCP7_92 TOPP botp7 cap_cmim w=5u l=5u
XCP7_93 TOPP botp7 cap_cmim w=5u l=5u
XCP7_94 TOPP botp7 cap_cmim w=5u l=5u
XCP7_95 TOPP botp7 cap_cmim w=5u l=5u
XCP7_96 TOPP botp7 cap_cmim w=5u l=5u
XCP7_97 TOPP botp7 cap_cmim w=5u l=5u
XCP7_98 TOPP botp7 cap_cmim w=5u l=5u
XCP7_99 TOPP botp7 cap_cmim w=5u l=5u
XCP7_100 TOPP botp7 cap_cmim w=5u l=5u
XCP7_101 TOPP botp7 cap_cmim w=5u l=5u
XCP7_102 TOPP botp7 cap_cmim w=5u l=5u
XCP7_103 TOPP botp7 cap_cmim w=5u l=5u
XCP7_104 TOPP botp7 cap_cmim w=5u l=5u
XCP7_105 TOPP botp7 cap_cmim w=5u l=5u
XCP7_106 TOPP botp7 cap_cmim w=5u l=5u
XCP7_107 TOPP botp7 cap_cmim w=5u l=5u
XCP7_108 TOPP botp7 cap_cmim w=5u l=5u
XCP7_109 TOPP botp7 cap_cmim w=5u l=5u
XCP7_110 TOPP botp7 cap_cmim w=5u l=5u
XCP7_111 TOPP botp7 cap_cmim w=5u l=5u
XCP7_112 TOPP botp7 cap_cmim w=5u l=5u
XCP7_113 TOPP botp7 cap_cmim w=5u l=5u
XCP7_114 TOPP botp7 cap_cmim w=5u l=5u
XCP7_115 TOPP botp7 cap_cmim w=5u l=5u
XCP7_116 TOPP botp7 cap_cmim w=5u l=5u
XCP7_117 TOPP botp7 cap_cmim w=5u l=5u
XCP7_118 TOPP botp7 cap_cmim w=5u l=5u
XCP7_119 TOPP botp7 cap_cmim w=5u l=5u
XCP7_120 TOPP botp7 cap_cmim w=5u l=5u
XCP7_121 TOPP botp7 cap_cmim w=5u l=5u
XCP7_122 TOPP botp7 cap_cmim w=5u l=5u
XCP7_123 TOPP botp7 cap_cmim w=5u l=5u
XCP7_124 TOPP botp7 cap_cmim w=5u l=5u
XCP7_125 TOPP botp7 cap_cmim w=5u l=5u
XCP7_126 TOPP botp7 cap_cmim w=5u l=5u
XCP7_127 TOPP botp7 cap_cmim w=5u l=5u
XCP6_0 TOPP botp6 cap_cmim w=5u l=5u
XCP6_1 TOPP botp6 cap_cmim w=5u l=5u
XCP6_2 TOPP botp6 cap_cmim w=5u l=5u
XCP6_3 TOPP botp6 cap_cmim w=5u l=5u
XCP6_4 TOPP botp6 cap_cmim w=5u l=5u
XCP6_5 TOPP botp6 cap_cmim w=5u l=5u
XCP6_6 TOPP botp6 cap_cmim w=5u l=5u
XCP6_7 TOPP botp6 cap_cmim w=5u l=5u
XCP6_8 TOPP botp6 cap_cmim w=5u l=5u
XCP6_9 TOPP botp6 cap_cmim w=5u l=5u
XCP6_10 TOPP botp6 cap_cmim w=5u l=5u
XCP6_11 TOPP botp6 cap_cmim w=5u l=5u
XCP6_12 TOPP botp6 cap_cmim w=5u l=5u
XCP6_13 TOPP botp6 cap_cmim w=5u l=5u
XCP6_14 TOPP botp6 cap_cmim w=5u l=5u
XCP6_15 TOPP botp6 cap_cmim w=5u l=5u
XCP6_16 TOPP botp6 cap_cmim w=5u l=5u
XCP6_17 TOPP botp6 cap_cmim w=5u l=5u
XCP6_18 TOPP botp6 cap_cmim w=5u l=5u
XCP6_19 TOPP botp6 cap_cmim w=5u l=5u
XCP6_20 TOPP botp6 cap_cmim w=5u l=5u
XCP6_21 TOPP botp6 cap_cmim w=5u l=5u
XCP6_22 TOPP botp6 cap_cmim w=5u l=5u
XCP6_23 TOPP botp6 cap_cmim w=5u l=5u
XCP6_24 TOPP botp6 cap_cmim w=5u l=5u
XCP6_25 TOPP botp6 cap_cmim w=5u l=5u
XCP6_26 TOPP botp6 cap_cmim w=5u l=5u
XCP6_27 TOPP botp6 cap_cmim w=5u l=5u
XCP6_28 TOPP botp6 cap_cmim w=5u l=5u
XCP6_29 TOPP botp6 cap_cmim w=5u l=5u
XCP6_30 TOPP botp6 cap_cmim w=5u l=5u
XCP6_31 TOPP botp6 cap_cmim w=5u l=5u
XCP6_32 TOPP botp6 cap_cmim w=5u l=5u
XCP6_33 TOPP botp6 cap_cmim w=5u l=5u
XCP6_34 TOPP botp6 cap_cmim w=5u l=5u
XCP6_35 TOPP botp6 cap_cmim w=5u l=5u
XCP6_36 TOPP botp6 cap_cmim w=5u l=5u
XCP6_37 TOPP botp6 cap_cmim w=5u l=5u
XCP6_38 TOPP botp6 cap_cmim w=5u l=5u
XCP6_39 TOPP botp6 cap_cmim w=5u l=5u
XCP6_40 TOPP botp6 cap_cmim w=5u l=5u
XCP6_41 TOPP botp6 cap_cmim w=5u l=5u
XCP6_42 TOPP botp6 cap_cmim w=5u l=5u
XCP6_43 TOPP botp6 cap_cmim w=5u l=5u
XCP6_44 TOPP botp6 cap_cmim w=5u l=5u
XCP6_45 TOPP botp6 cap_cmim w=5u l=5u
XCP6_46 TOPP botp6 cap_cmim w=5u l=5u
XCP6_47 TOPP botp6 cap_cmim w=5u l=5u
XCP6_48 TOPP botp6 cap_cmim w=5u l=5u
XCP6_49 TOPP botp6 cap_cmim w=5u l=5u
XCP6_50 TOPP botp6 cap_cmim w=5u l=5u
XCP6_51 TOPP botp6 cap_cmim w=5u l=5u
XCP6_52 TOPP botp6 cap_cmim w=5u l=5u
XCP6_53 TOPP botp6 cap_cmim w=5u l=5u
XCP6_54 TOPP botp6 cap_cmim w=5u l=5u
XCP6_55 TOPP botp6 cap_cmim w=5u l=5u
XCP6_56 TOPP botp6 cap_cmim w=5u l=5u
XCP6_57 TOPP botp6 cap_cmim w=5u l=5u
XCP6_58 TOPP botp6 cap_cmim w=5u l=5u
XCP6_59 TOPP botp6 cap_cmim w=5u l=5u
XCP6_60 TOPP botp6 cap_cmim w=5u l=5u
XCP6_61 TOPP botp6 cap_cmim w=5u l=5u
XCP6_62 TOPP botp6 cap_cmim w=5u l=5u
XCP6_63 TOPP botp6 cap_cmim w=5u l=5u
XCP5_0 TOPP botp5 cap_cmim w=5u l=5u
XCP5_1 TOPP botp5 cap_cmim w=5u l=5u
XCP5_2 TOPP botp5 cap_cmim w=5u l=5u
XCP5_3 TOPP botp5 cap_cmim w=5u l=5u
XCP5_4 TOPP botp5 cap_cmim w=5u l=5u
XCP5_5 TOPP botp5 cap_cmim w=5u l=5u
XCP5_6 TOPP botp5 cap_cmim w=5u l=5u
XCP5_7 TOPP botp5 cap_cmim w=5u l=5u
XCP5_8 TOPP botp5 cap_cmim w=5u l=5u
XCP5_9 TOPP botp5 cap_cmim w=5u l=5u
XCP5_10 TOPP botp5 cap_cmim w=5u l=5u
XCP5_11 TOPP botp5 cap_cmim w=5u l=5u
XCP5_12 TOPP botp5 cap_cmim w=5u l=5u
XCP5_13 TOPP botp5 cap_cmim w=5u l=5u
XCP5_14 TOPP botp5 cap_cmim w=5u l=5u
XCP5_15 TOPP botp5 cap_cmim w=5u l=5u
XCP5_16 TOPP botp5 cap_cmim w=5u l=5u
XCP5_17 TOPP botp5 cap_cmim w=5u l=5u
XCP5_18 TOPP botp5 cap_cmim w=5u l=5u
XCP5_19 TOPP botp5 cap_cmim w=5u l=5u
XCP5_20 TOPP botp5 cap_cmim w=5u l=5u
XCP5_21 TOPP botp5 cap_cmim w=5u l=5u
XCP5_22 TOPP botp5 cap_cmim w=5u l=5u
XCP5_23 TOPP botp5 cap_cmim w=5u l=5u
XCP5_24 TOPP botp5 cap_cmim w=5u l=5u
XCP5_25 TOPP botp5 cap_cmim w=5u l=5u
XCP5_26 TOPP botp5 cap_cmim w=5u l=5u
XCP5_27 TOPP botp5 cap_cmim w=5u l=5u
XCP5_28 TOPP botp5 cap_cmim w=5u l=5u
XCP5_29 TOPP botp5 cap_cmim w=5u l=5u
XCP5_30 TOPP botp5 cap_cmim w=5u l=5u
XCP5_31 TOPP botp5 cap_cmim w=5u l=5u
XCP4_0 TOPP botp4 cap_cmim w=5u l=5u
XCP4_1 TOPP botp4 cap_cmim w=5u l=5u
XCP4_2 TOPP botp4 cap_cmim w=5u l=5u
XCP4_3 TOPP botp4 cap_cmim w=5u l=5u
XCP4_4 TOPP botp4 cap_cmim w=5u l=5u
XCP4_5 TOPP botp4 cap_cmim w=5u l=5u
XCP4_6 TOPP botp4 cap_cmim w=5u l=5u
XCP4_7 TOPP botp4 cap_cmim w=5u l=5u
XCP4_8 TOPP botp4 cap_cmim w=5u l=5u
XCP4_9 TOPP botp4 cap_cmim w=5u l=5u
XCP4_10 TOPP botp4 cap_cmim w=5u l=5u
XCP4_11 TOPP botp4 cap_cmim w=5u l=5u
XCP4_12 TOPP botp4 cap_cmim w=5u l=5u
XCP4_13 TOPP botp4 cap_cmim w=5u l=5u
XCP4_14 TOPP botp4 cap_cmim w=5u l=5u
XCP4_15 TOPP botp4 cap_cmim w=5u l=5u
XCP3_0 TOPP botp3 cap_cmim w=5u l=5u
XCP3_1 TOPP botp3 cap_cmim w=5u l=5u
XCP3_2 TOPP botp3 cap_cmim w=5u l=5u
XCP3_3 TOPP botp3 cap_cmim w=5u l=5u
XCP3_4 TOPP botp3 cap_cmim w=5u l=5u
XCP3_5 TOPP botp3 cap_cmim w=5u l=5u
XCP3_6 TOPP botp3 cap_cmim w=5u l=5u
XCP3_7 TOPP botp3 cap_cmim w=5u l=5u
XCP2_0 TOPP botp2 cap_cmim w=5u l=5u
XCP2_1 TOPP botp2 cap_cmim w=5u l=5u
XCP2_2 TOPP botp2 cap_cmim w=5u l=5u
XCP2_3 TOPP botp2 cap_cmim w=5u l=5u
XCP1_0 TOPP botp1 cap_cmim w=5u l=5u
XCP1_1 TOPP botp1 cap_cmim w=5u l=5u
XCP0_0 TOPP botp0 cap_cmim w=5u l=5u
XCPD_0 TOPP botpd cap_cmim w=5u l=5u
XCN8_0 TOPN botn8 cap_cmim w=5u l=5u
XCN8_1 TOPN botn8 cap_cmim w=5u l=5u
XCN8_2 TOPN botn8 cap_cmim w=5u l=5u
XCN8_3 TOPN botn8 cap_cmim w=5u l=5u
XCN8_4 TOPN botn8 cap_cmim w=5u l=5u
XCN8_5 TOPN botn8 cap_cmim w=5u l=5u
XCN8_6 TOPN botn8 cap_cmim w=5u l=5u
XCN8_7 TOPN botn8 cap_cmim w=5u l=5u
XCN8_8 TOPN botn8 cap_cmim w=5u l=5u
XCN8_9 TOPN botn8 cap_cmim w=5u l=5u
XCN8_10 TOPN botn8 cap_cmim w=5u l=5u
XCN8_11 TOPN botn8 cap_cmim w=5u l=5u
XCN8_12 TOPN botn8 cap_cmim w=5u l=5u
XCN8_13 TOPN botn8 cap_cmim w=5u l=5u
XCN8_14 TOPN botn8 cap_cmim w=5u l=5u
XCN8_15 TOPN botn8 cap_cmim w=5u l=5u
XCN8_16 TOPN botn8 cap_cmim w=5u l=5u
XCN8_17 TOPN botn8 cap_cmim w=5u l=5u
XCN8_18 TOPN botn8 cap_cmim w=5u l=5u
XCN8_19 TOPN botn8 cap_cmim w=5u l=5u
XCN8_20 TOPN botn8 cap_cmim w=5u l=5u
XCN8_21 TOPN botn8 cap_cmim w=5u l=5u
XCN8_22 TOPN botn8 cap_cmim w=5u l=5u
XCN8_23 TOPN botn8 cap_cmim w=5u l=5u
XCN8_24 TOPN botn8 cap_cmim w=5u l=5u
XCN8_25 TOPN botn8 cap_cmim w=5u l=5u
XCN8_26 TOPN botn8 cap_cmim w=5u l=5u
XCN8_27 TOPN botn8 cap_cmim w=5u l=5u
XCN8_28 TOPN botn8 cap_cmim w=5u l=5u
XCN8_29 TOPN botn8 cap_cmim w=5u l=5u
XCN8_30 TOPN botn8 cap_cmim w=5u l=5u
XCN8_31 TOPN botn8 cap_cmim w=5u l=5u
XCN8_32 TOPN botn8 cap_cmim w=5u l=5u
XCN8_33 TOPN botn8 cap_cmim w=5u l=5u
XCN8_34 TOPN botn8 cap_cmim w=5u l=5u
XCN8_35 TOPN botn8 cap_cmim w=5u l=5u
XCN8_36 TOPN botn8 cap_cmim w=5u l=5u
XCN8_37 TOPN botn8 cap_cmim w=5u l=5u
XCN8_38 TOPN botn8 cap_cmim w=5u l=5u
XCN8_39 TOPN botn8 cap_cmim w=5u l=5u
XCN8_40 TOPN botn8 cap_cmim w=5u l=5u
XCN8_41 TOPN botn8 cap_cmim w=5u l=5u
XCN8_42 TOPN botn8 cap_cmim w=5u l=5u
XCN8_43 TOPN botn8 cap_cmim w=5u l=5u
XCN8_44 TOPN botn8 cap_cmim w=5u l=5u
XCN8_45 TOPN botn8 cap_cmim w=5u l=5u
XCN8_46 TOPN botn8 cap_cmim w=5u l=5u
XCN8_47 TOPN botn8 cap_cmim w=5u l=5u
XCN8_48 TOPN botn8 cap_cmim w=5u l=5u
XCN8_49 TOPN botn8 cap_cmim w=5u l=5u
XCN8_50 TOPN botn8 cap_cmim w=5u l=5u
XCN8_51 TOPN botn8 cap_cmim w=5u l=5u
XCN8_52 TOPN botn8 cap_cmim w=5u l=5u
XCN8_53 TOPN botn8 cap_cmim w=5u l=5u
XCN8_54 TOPN botn8 cap_cmim w=5u l=5u
XCN8_55 TOPN botn8 cap_cmim w=5u l=5u
XCN8_56 TOPN botn8 cap_cmim w=5u l=5u
XCN8_57 TOPN botn8 cap_cmim w=5u l=5u
XCN8_58 TOPN botn8 cap_cmim w=5u l=5u
XCN8_59 TOPN botn8 cap_cmim w=5u l=5u
XCN8_60 TOPN botn8 cap_cmim w=5u l=5u
XCN8_61 TOPN botn8 cap_cmim w=5u l=5u
XCN8_62 TOPN botn8 cap_cmim w=5u l=5u
XCN8_63 TOPN botn8 cap_cmim w=5u l=5u
XCN8_64 TOPN botn8 cap_cmim w=5u l=5u
XCN8_65 TOPN botn8 cap_cmim w=5u l=5u
XCN8_66 TOPN botn8 cap_cmim w=5u l=5u
XCN8_67 TOPN botn8 cap_cmim w=5u l=5u
XCN8_68 TOPN botn8 cap_cmim w=5u l=5u
XCN8_69 TOPN botn8 cap_cmim w=5u l=5u
XCN8_70 TOPN botn8 cap_cmim w=5u l=5u
XCN8_71 TOPN botn8 cap_cmim w=5u l=5u
XCN8_72 TOPN botn8 cap_cmim w=5u l=5u
XCN8_73 TOPN botn8 cap_cmim w=5u l=5u
XCN8_74 TOPN botn8 cap_cmim w=5u l=5u
XCN8_75 TOPN botn8 cap_cmim w=5u l=5u
XCN8_76 TOPN botn8 cap_cmim w=5u l=5u
XCN8_77 TOPN botn8 cap_cmim w=5u l=5u
XCN8_78 TOPN botn8 cap_cmim w=5u l=5u
XCN8_79 TOPN botn8 cap_cmim w=5u l=5u
XCN8_80 TOPN botn8 cap_cmim w=5u l=5u
XCN8_81 TOPN botn8 cap_cmim w=5u l=5u
XCN8_82 TOPN botn8 cap_cmim w=5u l=5u
XCN8_83 TOPN botn8 cap_cmim w=5u l=5u
XCN8_84 TOPN botn8 cap_cmim w=5u l=5u
XCN8_85 TOPN botn8 cap_cmim w=5u l=5u
XCN8_86 TOPN botn8 cap_cmim w=5u l=5u
XCN8_87 TOPN botn8 cap_cmim w=5u l=5u
XCN8_88 TOPN botn8 cap_cmim w=5u l=5u
XCN8_89 TOPN botn8 cap_cmim w=5u l=5u
XCN8_90 TOPN botn8 cap_cmim w=5u l=5u
XCN8_91 TOPN botn8 cap_cmim w=5u l=5u
XCN8_92 TOPN botn8 cap_cmim w=5u l=5u
XCN8_93 TOPN botn8 cap_cmim w=5u l=5u
XCN8_94 TOPN botn8 cap_cmim w=5u l=5u
XCN8_95 TOPN botn8 cap_cmim w=5u l=5u
XCN8_96 TOPN botn8 cap_cmim w=5u l=5u
XCN8_97 TOPN botn8 cap_cmim w=5u l=5u
XCN8_98 TOPN botn8 cap_cmim w=5u l=5u
XCN8_99 TOPN botn8 cap_cmim w=5u l=5u
XCN8_100 TOPN botn8 cap_cmim w=5u l=5u
XCN8_101 TOPN botn8 cap_cmim w=5u l=5u
XCN8_102 TOPN botn8 cap_cmim w=5u l=5u
XCN8_103 TOPN botn8 cap_cmim w=5u l=5u
XCN8_104 TOPN botn8 cap_cmim w=5u l=5u
XCN8_105 TOPN botn8 cap_cmim w=5u l=5u
XCN8_106 TOPN botn8 cap_cmim w=5u l=5u
XCN8_107 TOPN botn8 cap_cmim w=5u l=5u
XCN8_108 TOPN botn8 cap_cmim w=5u l=5u
XCN8_109 TOPN botn8 cap_cmim w=5u l=5u
XCN8_110 TOPN botn8 cap_cmim w=5u l=5u
XCN8_111 TOPN botn8 cap_cmim w=5u l=5u
XCN8_112 TOPN botn8 cap_cmim w=5u l=5u
XCN8_113 TOPN botn8 cap_cmim w=5u l=5u
XCN8_114 TOPN botn8 cap_cmim w=5u l=5u
XCN8_115 TOPN botn8 cap_cmim w=5u l=5u
XCN8_116 TOPN botn8 cap_cmim w=5u l=5u
XCN8_117 TOPN botn8 cap_cmim w=5u l=5u
XCN8_118 TOPN botn8 cap_cmim w=5u l=5u
XCN8_119 TOPN botn8 cap_cmim w=5u l=5u
XCN8_120 TOPN botn8 cap_cmim w=5u l=5u
XCN8_121 TOPN botn8 cap_cmim w=5u l=5u
XCN8_122 TOPN botn8 cap_cmim w=5u l=5u
XCN8_123 TOPN botn8 cap_cmim w=5u l=5u
XCN8_124 TOPN botn8 cap_cmim w=5u l=5u
XCN8_125 TOPN botn8 cap_cmim w=5u l=5u
XCN8_126 TOPN botn8 cap_cmim w=5u l=5u
XCN8_127 TOPN botn8 cap_cmim w=5u l=5u
XCN8_128 TOPN botn8 cap_cmim w=5u l=5u
XCN8_129 TOPN botn8 cap_cmim w=5u l=5u
XCN8_130 TOPN botn8 cap_cmim w=5u l=5u
XCN8_131 TOPN botn8 cap_cmim w=5u l=5u
XCN8_132 TOPN botn8 cap_cmim w=5u l=5u
XCN8_133 TOPN botn8 cap_cmim w=5u l=5u
XCN8_134 TOPN botn8 cap_cmim w=5u l=5u
XCN8_135 TOPN botn8 cap_cmim w=5u l=5u
XCN8_136 TOPN botn8 cap_cmim w=5u l=5u
XCN8_137 TOPN botn8 cap_cmim w=5u l=5u
XCN8_138 TOPN botn8 cap_cmim w=5u l=5u
XCN8_139 TOPN botn8 cap_cmim w=5u l=5u
XCN8_140 TOPN botn8 cap_cmim w=5u l=5u
XCN8_141 TOPN botn8 cap_cmim w=5u l=5u
XCN8_142 TOPN botn8 cap_cmim w=5u l=5u
XCN8_143 TOPN botn8 cap_cmim w=5u l=5u
XCN8_144 TOPN botn8 cap_cmim w=5u l=5u
XCN8_145 TOPN botn8 cap_cmim w=5u l=5u
XCN8_146 TOPN botn8 cap_cmim w=5u l=5u
XCN8_147 TOPN botn8 cap_cmim w=5u l=5u
XCN8_148 TOPN botn8 cap_cmim w=5u l=5u
XCN8_149 TOPN botn8 cap_cmim w=5u l=5u
XCN8_150 TOPN botn8 cap_cmim w=5u l=5u
XCN8_151 TOPN botn8 cap_cmim w=5u l=5u
XCN8_152 TOPN botn8 cap_cmim w=5u l=5u
XCN8_153 TOPN botn8 cap_cmim w=5u l=5u
XCN8_154 TOPN botn8 cap_cmim w=5u l=5u
XCN8_155 TOPN botn8 cap_cmim w=5u l=5u
XCN8_156 TOPN botn8 cap_cmim w=5u l=5u
XCN8_157 TOPN botn8 cap_cmim w=5u l=5u
XCN8_158 TOPN botn8 cap_cmim w=5u l=5u
XCN8_159 TOPN botn8 cap_cmim w=5u l=5u
XCN8_160 TOPN botn8 cap_cmim w=5u l=5u
XCN8_161 TOPN botn8 cap_cmim w=5u l=5u
XCN8_162 TOPN botn8 cap_cmim w=5u l=5u
XCN8_163 TOPN botn8 cap_cmim w=5u l=5u
XCN8_164 TOPN botn8 cap_cmim w=5u l=5u
XCN8_165 TOPN botn8 cap_cmim w=5u l=5u
XCN8_166 TOPN botn8 cap_cmim w=5u l=5u
XCN8_167 TOPN botn8 cap_cmim w=5u l=5u
XCN8_168 TOPN botn8 cap_cmim w=5u l=5u
XCN8_169 TOPN botn8 cap_cmim w=5u l=5u
XCN8_170 TOPN botn8 cap_cmim w=5u l=5u
XCN8_171 TOPN botn8 cap_cmim w=5u l=5u
XCN8_172 TOPN botn8 cap_cmim w=5u l=5u
XCN8_173 TOPN botn8 cap_cmim w=5u l=5u
XCN8_174 TOPN botn8 cap_cmim w=5u l=5u
XCN8_175 TOPN botn8 cap_cmim w=5u l=5u
XCN8_176 TOPN botn8 cap_cmim w=5u l=5u
XCN8_177 TOPN botn8 cap_cmim w=5u l=5u
XCN8_178 TOPN botn8 cap_cmim w=5u l=5u
XCN8_179 TOPN botn8 cap_cmim w=5u l=5u
XCN8_180 TOPN botn8 cap_cmim w=5u l=5u
XCN8_181 TOPN botn8 cap_cmim w=5u l=5u
XCN8_182 TOPN botn8 cap_cmim w=5u l=5u
XCN8_183 TOPN botn8 cap_cmim w=5u l=5u
XCN8_184 TOPN botn8 cap_cmim w=5u l=5u
XCN8_185 TOPN botn8 cap_cmim w=5u l=5u
XCN8_186 TOPN botn8 cap_cmim w=5u l=5u
XCN8_187 TOPN botn8 cap_cmim w=5u l=5u
XCN8_188 TOPN botn8 cap_cmim w=5u l=5u
XCN8_189 TOPN botn8 cap_cmim w=5u l=5u
XCN8_190 TOPN botn8 cap_cmim w=5u l=5u
XCN8_191 TOPN botn8 cap_cmim w=5u l=5u
XCN8_192 TOPN botn8 cap_cmim w=5u l=5u
XCN8_193 TOPN botn8 cap_cmim w=5u l=5u
XCN8_194 TOPN botn8 cap_cmim w=5u l=5u
XCN8_195 TOPN botn8 cap_cmim w=5u l=5u
XCN8_196 TOPN botn8 cap_cmim w=5u l=5u
XCN8_197 TOPN botn8 cap_cmim w=5u l=5u
XCN8_198 TOPN botn8 cap_cmim w=5u l=5u
XCN8_199 TOPN botn8 cap_cmim w=5u l=5u
XCN8_200 TOPN botn8 cap_cmim w=5u l=5u
XCN8_201 TOPN botn8 cap_cmim w=5u l=5u
XCN8_202 TOPN botn8 cap_cmim w=5u l=5u
XCN8_203 TOPN botn8 cap_cmim w=5u l=5u
XCN8_204 TOPN botn8 cap_cmim w=5u l=5u
XCN8_205 TOPN botn8 cap_cmim w=5u l=5u
XCN8_206 TOPN botn8 cap_cmim w=5u l=5u
XCN8_207 TOPN botn8 cap_cmim w=5u l=5u
XCN8_208 TOPN botn8 cap_cmim w=5u l=5u
XCN8_209 TOPN botn8 cap_cmim w=5u l=5u
XCN8_210 TOPN botn8 cap_cmim w=5u l=5u
XCN8_211 TOPN botn8 cap_cmim w=5u l=5u
XCN8_212 TOPN botn8 cap_cmim w=5u l=5u
XCN8_213 TOPN botn8 cap_cmim w=5u l=5u
XCN8_214 TOPN botn8 cap_cmim w=5u l=5u
XCN8_215 TOPN botn8 cap_cmim w=5u l=5u
XCN8_216 TOPN botn8 cap_cmim w=5u l=5u
XCN8_217 TOPN botn8 cap_cmim w=5u l=5u
XCN8_218 TOPN botn8 cap_cmim w=5u l=5u
XCN8_219 TOPN botn8 cap_cmim w=5u l=5u
XCN8_220 TOPN botn8 cap_cmim w=5u l=5u
XCN8_221 TOPN botn8 cap_cmim w=5u l=5u
XCN8_222 TOPN botn8 cap_cmim w=5u l=5u
XCN8_223 TOPN botn8 cap_cmim w=5u l=5u
XCN8_224 TOPN botn8 cap_cmim w=5u l=5u
XCN8_225 TOPN botn8 cap_cmim w=5u l=5u
XCN8_226 TOPN botn8 cap_cmim w=5u l=5u
XCN8_227 TOPN botn8 cap_cmim w=5u l=5u
XCN8_228 TOPN botn8 cap_cmim w=5u l=5u
XCN8_229 TOPN botn8 cap_cmim w=5u l=5u
XCN8_230 TOPN botn8 cap_cmim w=5u l=5u
XCN8_231 TOPN botn8 cap_cmim w=5u l=5u
XCN8_232 TOPN botn8 cap_cmim w=5u l=5u
XCN8_233 TOPN botn8 cap_cmim w=5u l=5u
XCN8_234 TOPN botn8 cap_cmim w=5u l=5u
XCN8_235 TOPN botn8 cap_cmim w=5u l=5u
XCN8_236 TOPN botn8 cap_cmim w=5u l=5u
XCN8_237 TOPN botn8 cap_cmim w=5u l=5u
XCN8_238 TOPN botn8 cap_cmim w=5u l=5u
XCN8_239 TOPN botn8 cap_cmim w=5u l=5u
XCN8_240 TOPN botn8 cap_cmim w=5u l=5u
XCN8_241 TOPN botn8 cap_cmim w=5u l=5u
XCN8_242 TOPN botn8 cap_cmim w=5u l=5u
XCN8_243 TOPN botn8 cap_cmim w=5u l=5u
XCN8_244 TOPN botn8 cap_cmim w=5u l=5u
XCN8_245 TOPN botn8 cap_cmim w=5u l=5u
XCN8_246 TOPN botn8 cap_cmim w=5u l=5u
XCN8_247 TOPN botn8 cap_cmim w=5u l=5u
XCN8_248 TOPN botn8 cap_cmim w=5u l=5u
XCN8_249 TOPN botn8 cap_cmim w=5u l=5u
XCN8_250 TOPN botn8 cap_cmim w=5u l=5u
XCN8_251 TOPN botn8 cap_cmim w=5u l=5u
XCN8_252 TOPN botn8 cap_cmim w=5u l=5u
XCN8_253 TOPN botn8 cap_cmim w=5u l=5u
XCN8_254 TOPN botn8 cap_cmim w=5u l=5u
XCN8_255 TOPN botn8 cap_cmim w=5u l=5u
XCN7_0 TOPN botn7 cap_cmim w=5u l=5u
XCN7_1 TOPN botn7 cap_cmim w=5u l=5u
XCN7_2 TOPN botn7 cap_cmim w=5u l=5u
XCN7_3 TOPN botn7 cap_cmim w=5u l=5u
XCN7_4 TOPN botn7 cap_cmim w=5u l=5u
XCN7_5 TOPN botn7 cap_cmim w=5u l=5u
XCN7_6 TOPN botn7 cap_cmim w=5u l=5u
XCN7_7 TOPN botn7 cap_cmim w=5u l=5u
XCN7_8 TOPN botn7 cap_cmim w=5u l=5u
XCN7_9 TOPN botn7 cap_cmim w=5u l=5u
XCN7_10 TOPN botn7 cap_cmim w=5u l=5u
XCN7_11 TOPN botn7 cap_cmim w=5u l=5u
XCN7_12 TOPN botn7 cap_cmim w=5u l=5u
XCN7_13 TOPN botn7 cap_cmim w=5u l=5u
XCN7_14 TOPN botn7 cap_cmim w=5u l=5u
XCN7_15 TOPN botn7 cap_cmim w=5u l=5u
XCN7_16 TOPN botn7 cap_cmim w=5u l=5u
XCN7_17 TOPN botn7 cap_cmim w=5u l=5u
XCN7_18 TOPN botn7 cap_cmim w=5u l=5u
XCN7_19 TOPN botn7 cap_cmim w=5u l=5u
XCN7_20 TOPN botn7 cap_cmim w=5u l=5u
XCN7_21 TOPN botn7 cap_cmim w=5u l=5u
XCN7_22 TOPN botn7 cap_cmim w=5u l=5u
XCN7_23 TOPN botn7 cap_cmim w=5u l=5u
XCN7_24 TOPN botn7 cap_cmim w=5u l=5u
XCN7_25 TOPN botn7 cap_cmim w=5u l=5u
XCN7_26 TOPN botn7 cap_cmim w=5u l=5u
XCN7_27 TOPN botn7 cap_cmim w=5u l=5u
XCN7_28 TOPN botn7 cap_cmim w=5u l=5u
XCN7_29 TOPN botn7 cap_cmim w=5u l=5u
XCN7_30 TOPN botn7 cap_cmim w=5u l=5u
XCN7_31 TOPN botn7 cap_cmim w=5u l=5u
XCN7_32 TOPN botn7 cap_cmim w=5u l=5u
XCN7_33 TOPN botn7 cap_cmim w=5u l=5u
XCN7_34 TOPN botn7 cap_cmim w=5u l=5u
XCN7_35 TOPN botn7 cap_cmim w=5u l=5u
XCN7_36 TOPN botn7 cap_cmim w=5u l=5u
XCN7_37 TOPN botn7 cap_cmim w=5u l=5u
XCN7_38 TOPN botn7 cap_cmim w=5u l=5u
XCN7_39 TOPN botn7 cap_cmim w=5u l=5u
XCN7_40 TOPN botn7 cap_cmim w=5u l=5u
XCN7_41 TOPN botn7 cap_cmim w=5u l=5u
XCN7_42 TOPN botn7 cap_cmim w=5u l=5u
XCN7_43 TOPN botn7 cap_cmim w=5u l=5u
XCN7_44 TOPN botn7 cap_cmim w=5u l=5u
XCN7_45 TOPN botn7 cap_cmim w=5u l=5u
XCN7_46 TOPN botn7 cap_cmim w=5u l=5u
XCN7_47 TOPN botn7 cap_cmim w=5u l=5u
XCN7_48 TOPN botn7 cap_cmim w=5u l=5u
XCN7_49 TOPN botn7 cap_cmim w=5u l=5u
XCN7_50 TOPN botn7 cap_cmim w=5u l=5u
XCN7_51 TOPN botn7 cap_cmim w=5u l=5u
XCN7_52 TOPN botn7 cap_cmim w=5u l=5u
XCN7_53 TOPN botn7 cap_cmim w=5u l=5u
XCN7_54 TOPN botn7 cap_cmim w=5u l=5u
XCN7_55 TOPN botn7 cap_cmim w=5u l=5u
XCN7_56 TOPN botn7 cap_cmim w=5u l=5u
XCN7_57 TOPN botn7 cap_cmim w=5u l=5u
XCN7_58 TOPN botn7 cap_cmim w=5u l=5u
XCN7_59 TOPN botn7 cap_cmim w=5u l=5u
XCN7_60 TOPN botn7 cap_cmim w=5u l=5u
XCN7_61 TOPN botn7 cap_cmim w=5u l=5u
XCN7_62 TOPN botn7 cap_cmim w=5u l=5u
XCN7_63 TOPN botn7 cap_cmim w=5u l=5u
XCN7_64 TOPN botn7 cap_cmim w=5u l=5u
XCN7_65 TOPN botn7 cap_cmim w=5u l=5u
XCN7_66 TOPN botn7 cap_cmim w=5u l=5u
XCN7_67 TOPN botn7 cap_cmim w=5u l=5u
XCN7_68 TOPN botn7 cap_cmim w=5u l=5u
XCN7_69 TOPN botn7 cap_cmim w=5u l=5u
XCN7_70 TOPN botn7 cap_cmim w=5u l=5u
XCN7_71 TOPN botn7 cap_cmim w=5u l=5u
XCN7_72 TOPN botn7 cap_cmim w=5u l=5u
XCN7_73 TOPN botn7 cap_cmim w=5u l=5u
XCN7_74 TOPN botn7 cap_cmim w=5u l=5u
XCN7_75 TOPN botn7 cap_cmim w=5u l=5u
XCN7_76 TOPN botn7 cap_cmim w=5u l=5u
XCN7_77 TOPN botn7 cap_cmim w=5u l=5u
XCN7_78 TOPN botn7 cap_cmim w=5u l=5u
XCN7_79 TOPN botn7 cap_cmim w=5u l=5u
XCN7_80 TOPN botn7 cap_cmim w=5u l=5u
XCN7_81 TOPN botn7 cap_cmim w=5u l=5u
XCN7_82 TOPN botn7 cap_cmim w=5u l=5u
XCN7_83 TOPN botn7 cap_cmim w=5u l=5u
XCN7_84 TOPN botn7 cap_cmim w=5u l=5u
XCN7_85 TOPN botn7 cap_cmim w=5u l=5u
XCN7_86 TOPN botn7 cap_cmim w=5u l=5u
XCN7_87 TOPN botn7 cap_cmim w=5u l=5u
XCN7_88 TOPN botn7 cap_cmim w=5u l=5u
XCN7_89 TOPN botn7 cap_cmim w=5u l=5u
XCN7_90 TOPN botn7 cap_cmim w=5u l=5u
XCN7_91 TOPN botn7 cap_cmim w=5u l=5u
XCN7_92 TOPN botn7 cap_cmim w=5u l=5u
XCN7_93 TOPN botn7 cap_cmim w=5u l=5u
XCN7_94 TOPN botn7 cap_cmim w=5u l=5u
XCN7_95 TOPN botn7 cap_cmim w=5u l=5u
XCN7_96 TOPN botn7 cap_cmim w=5u l=5u
XCN7_97 TOPN botn7 cap_cmim w=5u l=5u
XCN7_98 TOPN botn7 cap_cmim w=5u l=5u
XCN7_99 TOPN botn7 cap_cmim w=5u l=5u
XCN7_100 TOPN botn7 cap_cmim w=5u l=5u
XCN7_101 TOPN botn7 cap_cmim w=5u l=5u
XCN7_102 TOPN botn7 cap_cmim w=5u l=5u
XCN7_103 TOPN botn7 cap_cmim w=5u l=5u
XCN7_104 TOPN botn7 cap_cmim w=5u l=5u
XCN7_105 TOPN botn7 cap_cmim w=5u l=5u
XCN7_106 TOPN botn7 cap_cmim w=5u l=5u
XCN7_107 TOPN botn7 cap_cmim w=5u l=5u
XCN7_108 TOPN botn7 cap_cmim w=5u l=5u
XCN7_109 TOPN botn7 cap_cmim w=5u l=5u
XCN7_110 TOPN botn7 cap_cmim w=5u l=5u
XCN7_111 TOPN botn7 cap_cmim w=5u l=5u
XCN7_112 TOPN botn7 cap_cmim w=5u l=5u
XCN7_113 TOPN botn7 cap_cmim w=5u l=5u
XCN7_114 TOPN botn7 cap_cmim w=5u l=5u
XCN7_115 TOPN botn7 cap_cmim w=5u l=5u
XCN7_116 TOPN botn7 cap_cmim w=5u l=5u
XCN7_117 TOPN botn7 cap_cmim w=5u l=5u
XCN7_118 TOPN botn7 cap_cmim w=5u l=5u
XCN7_119 TOPN botn7 cap_cmim w=5u l=5u
XCN7_120 TOPN botn7 cap_cmim w=5u l=5u
XCN7_121 TOPN botn7 cap_cmim w=5u l=5u
XCN7_122 TOPN botn7 cap_cmim w=5u l=5u
XCN7_123 TOPN botn7 cap_cmim w=5u l=5u
XCN7_124 TOPN botn7 cap_cmim w=5u l=5u
XCN7_125 TOPN botn7 cap_cmim w=5u l=5u
XCN7_126 TOPN botn7 cap_cmim w=5u l=5u
XCN7_127 TOPN botn7 cap_cmim w=5u l=5u
XCN6_0 TOPN botn6 cap_cmim w=5u l=5u
XCN6_1 TOPN botn6 cap_cmim w=5u l=5u
XCN6_2 TOPN botn6 cap_cmim w=5u l=5u
XCN6_3 TOPN botn6 cap_cmim w=5u l=5u
XCN6_4 TOPN botn6 cap_cmim w=5u l=5u
XCN6_5 TOPN botn6 cap_cmim w=5u l=5u
XCN6_6 TOPN botn6 cap_cmim w=5u l=5u
XCN6_7 TOPN botn6 cap_cmim w=5u l=5u
XCN6_8 TOPN botn6 cap_cmim w=5u l=5u
XCN6_9 TOPN botn6 cap_cmim w=5u l=5u
XCN6_10 TOPN botn6 cap_cmim w=5u l=5u
XCN6_11 TOPN botn6 cap_cmim w=5u l=5u
XCN6_12 TOPN botn6 cap_cmim w=5u l=5u
XCN6_13 TOPN botn6 cap_cmim w=5u l=5u
XCN6_14 TOPN botn6 cap_cmim w=5u l=5u
XCN6_15 TOPN botn6 cap_cmim w=5u l=5u
XCN6_16 TOPN botn6 cap_cmim w=5u l=5u
XCN6_17 TOPN botn6 cap_cmim w=5u l=5u
XCN6_18 TOPN botn6 cap_cmim w=5u l=5u
XCN6_19 TOPN botn6 cap_cmim w=5u l=5u
XCN6_20 TOPN botn6 cap_cmim w=5u l=5u
XCN6_21 TOPN botn6 cap_cmim w=5u l=5u
XCN6_22 TOPN botn6 cap_cmim w=5u l=5u
XCN6_23 TOPN botn6 cap_cmim w=5u l=5u
XCN6_24 TOPN botn6 cap_cmim w=5u l=5u
XCN6_25 TOPN botn6 cap_cmim w=5u l=5u
XCN6_26 TOPN botn6 cap_cmim w=5u l=5u
XCN6_27 TOPN botn6 cap_cmim w=5u l=5u
XCN6_28 TOPN botn6 cap_cmim w=5u l=5u
XCN6_29 TOPN botn6 cap_cmim w=5u l=5u
XCN6_30 TOPN botn6 cap_cmim w=5u l=5u
XCN6_31 TOPN botn6 cap_cmim w=5u l=5u
XCN6_32 TOPN botn6 cap_cmim w=5u l=5u
XCN6_33 TOPN botn6 cap_cmim w=5u l=5u
XCN6_34 TOPN botn6 cap_cmim w=5u l=5u
XCN6_35 TOPN botn6 cap_cmim w=5u l=5u
XCN6_36 TOPN botn6 cap_cmim w=5u l=5u
XCN6_37 TOPN botn6 cap_cmim w=5u l=5u
XCN6_38 TOPN botn6 cap_cmim w=5u l=5u
XCN6_39 TOPN botn6 cap_cmim w=5u l=5u
XCN6_40 TOPN botn6 cap_cmim w=5u l=5u
XCN6_41 TOPN botn6 cap_cmim w=5u l=5u
XCN6_42 TOPN botn6 cap_cmim w=5u l=5u
XCN6_43 TOPN botn6 cap_cmim w=5u l=5u
XCN6_44 TOPN botn6 cap_cmim w=5u l=5u
XCN6_45 TOPN botn6 cap_cmim w=5u l=5u
XCN6_46 TOPN botn6 cap_cmim w=5u l=5u
XCN6_47 TOPN botn6 cap_cmim w=5u l=5u
XCN6_48 TOPN botn6 cap_cmim w=5u l=5u
XCN6_49 TOPN botn6 cap_cmim w=5u l=5u
XCN6_50 TOPN botn6 cap_cmim w=5u l=5u
XCN6_51 TOPN botn6 cap_cmim w=5u l=5u
XCN6_52 TOPN botn6 cap_cmim w=5u l=5u
XCN6_53 TOPN botn6 cap_cmim w=5u l=5u
XCN6_54 TOPN botn6 cap_cmim w=5u l=5u
XCN6_55 TOPN botn6 cap_cmim w=5u l=5u
XCN6_56 TOPN botn6 cap_cmim w=5u l=5u
XCN6_57 TOPN botn6 cap_cmim w=5u l=5u
XCN6_58 TOPN botn6 cap_cmim w=5u l=5u
XCN6_59 TOPN botn6 cap_cmim w=5u l=5u
XCN6_60 TOPN botn6 cap_cmim w=5u l=5u
XCN6_61 TOPN botn6 cap_cmim w=5u l=5u
XCN6_62 TOPN botn6 cap_cmim w=5u l=5u
XCN6_63 TOPN botn6 cap_cmim w=5u l=5u
XCN5_0 TOPN botn5 cap_cmim w=5u l=5u
XCN5_1 TOPN botn5 cap_cmim w=5u l=5u
XCN5_2 TOPN botn5 cap_cmim w=5u l=5u
XCN5_3 TOPN botn5 cap_cmim w=5u l=5u
XCN5_4 TOPN botn5 cap_cmim w=5u l=5u
XCN5_5 TOPN botn5 cap_cmim w=5u l=5u
XCN5_6 TOPN botn5 cap_cmim w=5u l=5u
XCN5_7 TOPN botn5 cap_cmim w=5u l=5u
XCN5_8 TOPN botn5 cap_cmim w=5u l=5u
XCN5_9 TOPN botn5 cap_cmim w=5u l=5u
XCN5_10 TOPN botn5 cap_cmim w=5u l=5u
XCN5_11 TOPN botn5 cap_cmim w=5u l=5u
XCN5_12 TOPN botn5 cap_cmim w=5u l=5u
XCN5_13 TOPN botn5 cap_cmim w=5u l=5u
XCN5_14 TOPN botn5 cap_cmim w=5u l=5u
XCN5_15 TOPN botn5 cap_cmim w=5u l=5u
XCN5_16 TOPN botn5 cap_cmim w=5u l=5u
XCN5_17 TOPN botn5 cap_cmim w=5u l=5u
XCN5_18 TOPN botn5 cap_cmim w=5u l=5u
XCN5_19 TOPN botn5 cap_cmim w=5u l=5u
XCN5_20 TOPN botn5 cap_cmim w=5u l=5u
XCN5_21 TOPN botn5 cap_cmim w=5u l=5u
XCN5_22 TOPN botn5 cap_cmim w=5u l=5u
XCN5_23 TOPN botn5 cap_cmim w=5u l=5u
XCN5_24 TOPN botn5 cap_cmim w=5u l=5u
XCN5_25 TOPN botn5 cap_cmim w=5u l=5u
XCN5_26 TOPN botn5 cap_cmim w=5u l=5u
XCN5_27 TOPN botn5 cap_cmim w=5u l=5u
XCN5_28 TOPN botn5 cap_cmim w=5u l=5u
XCN5_29 TOPN botn5 cap_cmim w=5u l=5u
XCN5_30 TOPN botn5 cap_cmim w=5u l=5u
XCN5_31 TOPN botn5 cap_cmim w=5u l=5u
XCN4_0 TOPN botn4 cap_cmim w=5u l=5u
XCN4_1 TOPN botn4 cap_cmim w=5u l=5u
XCN4_2 TOPN botn4 cap_cmim w=5u l=5u
XCN4_3 TOPN botn4 cap_cmim w=5u l=5u
XCN4_4 TOPN botn4 cap_cmim w=5u l=5u
XCN4_5 TOPN botn4 cap_cmim w=5u l=5u
XCN4_6 TOPN botn4 cap_cmim w=5u l=5u
XCN4_7 TOPN botn4 cap_cmim w=5u l=5u
XCN4_8 TOPN botn4 cap_cmim w=5u l=5u
XCN4_9 TOPN botn4 cap_cmim w=5u l=5u
XCN4_10 TOPN botn4 cap_cmim w=5u l=5u
XCN4_11 TOPN botn4 cap_cmim w=5u l=5u
XCN4_12 TOPN botn4 cap_cmim w=5u l=5u
XCN4_13 TOPN botn4 cap_cmim w=5u l=5u
XCN4_14 TOPN botn4 cap_cmim w=5u l=5u
XCN4_15 TOPN botn4 cap_cmim w=5u l=5u
XCN3_0 TOPN botn3 cap_cmim w=5u l=5u
XCN3_1 TOPN botn3 cap_cmim w=5u l=5u
XCN3_2 TOPN botn3 cap_cmim w=5u l=5u
XCN3_3 TOPN botn3 cap_cmim w=5u l=5u
XCN3_4 TOPN botn3 cap_cmim w=5u l=5u
XCN3_5 TOPN botn3 cap_cmim w=5u l=5u
XCN3_6 TOPN botn3 cap_cmim w=5u l=5u
XCN3_7 TOPN botn3 cap_cmim w=5u l=5u
XCN2_0 TOPN botn2 cap_cmim w=5u l=5u
XCN2_1 TOPN botn2 cap_cmim w=5u l=5u
XCN2_2 TOPN botn2 cap_cmim w=5u l=5u
XCN2_3 TOPN botn2 cap_cmim w=5u l=5u
XCN1_0 TOPN botn1 cap_cmim w=5u l=5u
XCN1_1 TOPN botn1 cap_cmim w=5u l=5u
XCN0_0 TOPN botn0 cap_cmim w=5u l=5u
XCND_0 TOPN botnd cap_cmim w=5u l=5u
* END OF UNIT CAPACITORS
.ends sar_dac
