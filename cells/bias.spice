* constant-gm reference for the chain tails and the trim unit
.subckt bias VDD VSS VBN VBP ITRIM

* weak-inversion core, I = n Vt ln(8) / rb = 2.5 uA
* w/l = 20 keeps m1 at gm/id 27, fingers of 10 um, wider fingers leave the fitted range of the models, in moderate inversion the current rose 10 % more than ptat at fast_hot
xm1 g1 g1 VSS VSS sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xm2 VBP g1 src VSS sg13_lv_nmos w=40u l=2u ng=4 m=8 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xrb src VSS VSS rppd w=1u l=140u b=0
* gm/id 15, saturated down to 1.08 V
xm3 VBP VBP VDD VDD sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm4 g1 VBP VDD VDD sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* tail reference, same w and l as every tail unit
xm5 VBN VBP VDD VDD sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* l = 10 um, at l = 4 um dibl moved the tail ratio by 25 % between corners
xm6 VBN VBN VSS VSS sg13_lv_nmos w=20u l=10u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* trim unit reference, 2.5 uA / 7.8 = 320 nA into the dac
xm7 ITRIM VBP VDD VDD sg13_lv_pmos w=1.024u l=2u as=0.35p ad=0.35p ps=2.72u pd=2.72u

* start-up
* the pull-up is a few tens of nA, so xm9 holds kick low once the core runs
xm8 kick VSS VDD VDD sg13_lv_pmos w=0.3u l=40u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xm9 kick g1 VSS VSS sg13_lv_nmos w=40u l=2u ng=4 m=2 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xm10 VBP kick g1 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
xw1 VBN VSS cparasitic c=20f
xw2 VBP VSS cparasitic c=10f
xw3 g1 VSS cparasitic c=5f
xw4 kick VSS cparasitic c=2f
.ends bias
