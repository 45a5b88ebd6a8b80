* constant-gm reference for the chain tails, the bleeds and the trim unit
.subckt bias VDD VSS VBN VBP VBL ITRIM

* weak-inversion core, I = n Vt ln(8) / rb, 2.1 uA at 27 C
* w/l = 20 keeps m1 at gm/id 27, fingers of 10 um, wider fingers leave the fitted range of the models, in moderate inversion the current rose 10 % more than ptat at fast_hot
xm1 g1 g1 VSS VSS sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xm2 x2 g1 src VSS sg13_lv_nmos w=40u l=2u ng=4 m=8 as=10.6p ad=7.6p ps=62.12u pd=41.52u
* 115 um keeps the 2.1 uA of the uncascoded core, so the trim unit stays where it was
xrb src VSS VSS rppd w=1u l=115u b=0
* gm/id 15, saturated down to 1.08 V
xm3 VBP VBP VDD VDD sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm4 y4 VBP VDD VDD sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* core cascodes
* Without them xm2 and xm4 saw drains that follow VDD and the current rose 7 % from 1.08 to 1.32 V.
* the 2/2 diode stands about 0.1 V above the 20/1 cascode, so xm2 keeps 0.2 V of drain at 85 C
xmc1 g1c g1c g1 VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmc2 VBP g1c x2 VSS sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xm4c g1c vpc y4 VDD sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* 0.6 uA copy of xm1 into a 1/15 diode puts vpc 0.7 V below VDD, xm4 keeps 0.2 to 0.4 V
xm11 vpc g1 VSS VSS sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
* the 1/15 diode as two 1/7.5 in series, inside the models' length range
xm12a vpc vpc p12 VDD sg13_lv_pmos w=1u l=7.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm12b p12 vpc VDD VDD sg13_lv_pmos w=1u l=7.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* tail reference, same w and l as every tail, sink and bleed reference unit
xm5 VBN VBP VDD VDD sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* Thick oxide, because the tails' drains follow VDD and a thin-oxide 20/10 unit gains 10 % of current
* from 0.3 to 0.6 V of drain. This unit gains 1.5 % there and is 3 % short at 0.15 V.
xm6 VBN VBN VSS VSS sg13_hv_nmos w=20u l=5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* bleed reference
* one tail unit, so the bleeds follow the tails over process, supply and temperature
xm13 VBL VBN VSS VSS sg13_hv_nmos w=20u l=5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* gm/id 18 as the bleeds, which then stay saturated at their 0.2 V minimum drop
xm14 VBL VBL VDD VDD sg13_lv_pmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

* trim unit reference, 283 nA into the dac at 27 C, so the trim range at slow_cold is 21 mV,
* 4.3 sigma of offset with 7 % left for the mirror's own mismatch
xm7 ITRIM VBP VDD VDD sg13_lv_pmos w=0.915u l=2u as=0.31p ad=0.31p ps=2.51u pd=2.51u

* start-up
* a 0.3/40 pull-up as four 0.3/10 in series, inside the models' length range
* It draws 150 to 460 nA, and xm9 still holds kick within 5 mV of VSS once the core runs. A
* pull-up of about 25 nA delayed the start-up at slow_cold from 2 to 11 us after the ramp.
xm8a kick VSS p8a VDD sg13_lv_pmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xm8b p8a VSS p8b VDD sg13_lv_pmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xm8c p8b VSS p8c VDD sg13_lv_pmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xm8d p8c VSS VDD VDD sg13_lv_pmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xm9 kick g1 VSS VSS sg13_lv_nmos w=40u l=2u ng=4 m=2 as=10.6p ad=7.6p ps=62.12u pd=41.52u
* kick feeds g1c above the xmc1 diode, so both core cascodes turn on with xm1
xm10 VBP kick g1c VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
xw1 VBN VSS cparasitic c=20f
xw2 VBP VSS cparasitic c=10f
xw3 g1 VSS cparasitic c=5f
xw4 kick VSS cparasitic c=2f
xw5 g1c VSS cparasitic c=3f
xw6 vpc VSS cparasitic c=2f
xw7 VBL VSS cparasitic c=10f
.ends bias
