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

* Tail and both input pairs. da collects the current of the TOPP and FN
* gates, so the side with the lower gate voltages rises first. Each pair side
* is one instance of 2 um fingers, four in the main pair and thirteen in the
* second. The kit draws an instance's mismatch from its whole area, so the
* fingers match like separate units. Width sets the noise (gm/ID and the drain
* capacitance that the pair integrates on). L is twice the minimum for matching.
.subckt comparator_front da db evb TOPP TOPN FP FN vdd
* The tail is kept strong so that regeneration starts within 0.5 ns of the
* clock edge. A slower latch hangs at its balance point in transient runs
* with a coarse time step, because gear integration damps the unstable mode.
xtail src evb vdd vdd sg13_lv_pmos w=2u l=0.26u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmp da TOPP src vdd sg13_lv_pmos w=8u l=0.26u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmn db TOPN src vdd sg13_lv_pmos w=8u l=0.26u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xfn da FN src vdd sg13_lv_pmos w=26u l=0.26u ng=13 as=5.24p ad=5.24p ps=33.24u pd=33.24u  ; 13/4 = 3.25 for g = 3.24, which is 2.60 at the top plates over the hold-node alpha of 0.80
xfp db FP src vdd sg13_lv_pmos w=26u l=0.26u ng=13 as=5.24p ad=5.24p ps=33.24u pd=33.24u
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
