* Bowsar comparator

.subckt comparator_inv in out vdd vss wn=0.3u wp=0.6u
xn out in vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.3u} ad={wn*0.3u} ps={2*(wn+0.3u)} pd={2*(wn+0.3u)}
xp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.3u} ad={wp*0.3u} ps={2*(wp+0.3u)} pd={2*(wp+0.3u)}
.ends comparator_inv

.subckt comparator_nand2 a b out vdd vss
xn1 out a s1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xn2 s1 b vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xp1 out a vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xp2 out b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
.ends comparator_nand2

.subckt comparator_nor2 a b out vdd vss
xn1 out a vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xn2 out b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xp1 s1 a vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u
xp2 out b s1 vdd sg13_lv_pmos w=1.2u l=0.13u as=0.36p ad=0.36p ps=3u pd=3u
.ends comparator_nor2

* Each input pair has its own tail, and the tails' ratio sets the second pair's weight g. The latch's
* kickback lifts the common mode of FP and FN by 100 to 160 mV while it integrates, so a pair that shared
* its tail with the main pair would be starved by its own gates. The tails are long and weak: a strong
* tail sits in triode with a few tens of mV across it at slow_cold, where the kick then cuts the second
* tail's current too. da collects the current of the TOPP and FN gates, so the side with the lower
* gate voltages rises first. Each pair side is one instance of 2 um fingers, four in the main pair and
* twelve in the second, and each tail one instance of 0.25 um fingers in the same ratio. The kit draws
* an instance's mismatch from its whole area, so the fingers match like separate units. The pairs' L is
* twice the minimum for matching.
.subckt comparator_front da db evb TOPP TOPN FP FN vdd
xtm srcm evb vdd vdd sg13_lv_pmos w=1u l=4.16u ng=4 as=0.3p ad=0.3p ps=3.2u pd=3.2u
xts srcs evb vdd vdd sg13_lv_pmos w=3u l=4.16u ng=12 as=0.9p ad=0.9p ps=8.8u pd=8.8u
xmp da TOPP srcm vdd sg13_lv_pmos w=8u l=0.26u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmn db TOPN srcm vdd sg13_lv_pmos w=8u l=0.26u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xfn da FN srcs vdd sg13_lv_pmos w=24u l=0.26u ng=12 as=4.84p ad=4.84p ps=30.6u pd=30.6u  ; g*alpha = 2.60 at tt on the hold network (second_pair bench)
xfp db FP srcs vdd sg13_lv_pmos w=24u l=0.26u ng=12 as=4.84p ad=4.84p ps=30.6u pd=30.6u
.ends comparator_front

.subckt comparator VDDA VSSA CLK CKO EN TOPP TOPN FP FN OUT

* CLOCK BUFFER
xck1 CLK clk_n VDDA VSSA comparator_inv wn=0.5u wp=1u
xck2 clk_n CKO VDDA VSSA comparator_inv wn=1u wp=2u
cw_cko CKO 0 20f  ; route to the sequencer bridge

* ENABLE
* The latch takes its clock from clk_n, ahead of the CKO route. It fires a
* stage earlier and resets a stage earlier than CKO moves, and the output
* latch holds the decision across the sequencer's falling edge.
xen EN en_n VDDA VSSA comparator_inv
xeval clk_n en_n eval VDDA VSSA comparator_nor2
xevb eval evb VDDA VSSA comparator_inv wn=0.6u wp=1.2u

* STRONGARM LATCH
xfront da db evb TOPP TOPN FP FN VDDA comparator_front
xcpa outa outb da VDDA sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xcpb outb outa db VDDA sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xcna outa outb VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xcnb outb outa VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xrda da evb VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xrdb db evb VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xroa outa evb VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xrob outb evb VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* OUTPUT LATCH
* The inverters keep the latch's own swing off outa and outb, where a direct
* NOR latch kicked the StrongARM into wrong 0.5 mV decisions. OUT is the
* set side of the latch itself.
xsa outa set_n VDDA VSSA comparator_inv
xsb outb reset_n VDDA VSSA comparator_inv
xq set_n q_n OUT VDDA VSSA comparator_nand2
xqn reset_n OUT q_n VDDA VSSA comparator_nand2
.ends comparator
