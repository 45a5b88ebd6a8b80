* 8-bit trim dac, mos current divider steered between the detector loads
.subckt trimdac VDD VSS ITRIM HALF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 DETP DETN

* reference, the same two legs as a 2U branch, so the ladder sinks twice ITRIM
* the ladder gate leakage of 15 nA (74 nA at fast_hot) is drawn from ITRIM, so the unit
* runs 5 % low at typical and 20 % low at fast_hot
* about 24 pF of gate on this node against 1.7 uS gives a 14 us time constant at power-up
xref1 ITRIM ITRIM rm VSS trimdac_leg
xref2 rm ITRIM VSS VSS trimdac_leg

* bit 7 split, the mid-scale transition rests on it alone
* 16 legs to a unit for 0.1 % per unit, vt and width draws averaged over 64 segments
xb7a1 b7a1 ITRIM VSS VSS trimdac_quad
xb7a2 b7a2 ITRIM b7a1 VSS trimdac_quad
xb7a3 b7a3 ITRIM b7a2 VSS trimdac_quad
xb7a4 o7 ITRIM b7a3 VSS trimdac_quad
xb7b1 b7b1 ITRIM VSS VSS trimdac_quad
xb7b2 b7b2 ITRIM b7b1 VSS trimdac_quad
xb7b3 b7b3 ITRIM b7b2 VSS trimdac_quad
xb7b4 o7 ITRIM b7b3 VSS trimdac_quad
xs7a1 s7a ITRIM VSS VSS trimdac_quad
xs7a2 n6 ITRIM s7a VSS trimdac_quad
xs7b1 s7b ITRIM VSS VSS trimdac_quad
xs7b2 n6 ITRIM s7b VSS trimdac_quad

* bit 6 split, a quarter of the bit 7 area for twice its tolerance
xb6a b6 ITRIM n6 VSS trimdac_quad
xb6b o6 ITRIM b6 VSS trimdac_quad
xs6 n5 ITRIM n6 VSS trimdac_quad

* bits 5 to 0, one leg to a unit
xb5a b5 ITRIM n5 VSS trimdac_leg
xb5b o5 ITRIM b5 VSS trimdac_leg
xs5 n4 ITRIM n5 VSS trimdac_leg
xb4a b4 ITRIM n4 VSS trimdac_leg
xb4b o4 ITRIM b4 VSS trimdac_leg
xs4 n3 ITRIM n4 VSS trimdac_leg
xb3a b3 ITRIM n3 VSS trimdac_leg
xb3b o3 ITRIM b3 VSS trimdac_leg
xs3 n2 ITRIM n3 VSS trimdac_leg
xb2a b2 ITRIM n2 VSS trimdac_leg
xb2b o2 ITRIM b2 VSS trimdac_leg
xs2 n1 ITRIM n2 VSS trimdac_leg
xb1a b1 ITRIM n1 VSS trimdac_leg
xb1b o1 ITRIM b1 VSS trimdac_leg
xs1 n0 ITRIM n1 VSS trimdac_leg
xb0a b0 ITRIM n0 VSS trimdac_leg
xb0b o0 ITRIM b0 VSS trimdac_leg

* termination, the half-step unit
xtha th ITRIM n0 VSS trimdac_leg
xthb oh ITRIM th VSS trimdac_leg

* steering pairs
* thick-oxide switches with the gate at VDD hold the ladder outputs at 0.35 to 0.75 V over
* the corners, where the divider barely moves with drain voltage, and add no gate leakage
* bits 2 to 7 at 33 nA/um, so every output sits at the same voltage
xp7 DETP p7 o7 VSS sg13_hv_nmos w=9.6u l=0.45u as=3.26p ad=3.26p ps=19.88u pd=19.88u
xn7 DETN q7 o7 VSS sg13_hv_nmos w=9.6u l=0.45u as=3.26p ad=3.26p ps=19.88u pd=19.88u
xp6 DETP p6 o6 VSS sg13_hv_nmos w=4.8u l=0.45u as=1.63p ad=1.63p ps=10.28u pd=10.28u
xn6 DETN q6 o6 VSS sg13_hv_nmos w=4.8u l=0.45u as=1.63p ad=1.63p ps=10.28u pd=10.28u
xp5 DETP p5 o5 VSS sg13_hv_nmos w=2.4u l=0.45u as=0.82p ad=0.82p ps=5.48u pd=5.48u
xn5 DETN q5 o5 VSS sg13_hv_nmos w=2.4u l=0.45u as=0.82p ad=0.82p ps=5.48u pd=5.48u
xp4 DETP p4 o4 VSS sg13_hv_nmos w=1.2u l=0.45u as=0.41p ad=0.41p ps=3.08u pd=3.08u
xn4 DETN q4 o4 VSS sg13_hv_nmos w=1.2u l=0.45u as=0.41p ad=0.41p ps=3.08u pd=3.08u
xp3 DETP p3 o3 VSS sg13_hv_nmos w=0.6u l=0.45u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xn3 DETN q3 o3 VSS sg13_hv_nmos w=0.6u l=0.45u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xp2 DETP p2 o2 VSS sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xn2 DETN q2 o2 VSS sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
* bits 1, 0 and the half cell stay at 0.3 um, their outputs sit up to 60 mV higher,
* under 1 % of a unit
xp1 DETP p1 o1 VSS sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xn1 DETN q1 o1 VSS sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xp0 DETP p0 o0 VSS sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xn0 DETN q0 o0 VSS sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xhn DETN ph oh VSS sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xhd VDD qh oh VSS sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* input buffers, p is the input level and q its complement
xi7 CODE7 p7 q7 VDD VSS trimdac_buffer
xi6 CODE6 p6 q6 VDD VSS trimdac_buffer
xi5 CODE5 p5 q5 VDD VSS trimdac_buffer
xi4 CODE4 p4 q4 VDD VSS trimdac_buffer
xi3 CODE3 p3 q3 VDD VSS trimdac_buffer
xi2 CODE2 p2 q2 VDD VSS trimdac_buffer
xi1 CODE1 p1 q1 VDD VSS trimdac_buffer
xi0 CODE0 p0 q0 VDD VSS trimdac_buffer
xih HALF ph qh VDD VSS trimdac_buffer

* wire loads
xw1 ITRIM VSS cparasitic c=40f
xw2 DETP VSS cparasitic c=15f
xw3 DETN VSS cparasitic c=15f
xw4 o7 VSS cparasitic c=5f
xw5 n6 VSS cparasitic c=5f
.ends

.subckt trimdac_leg d g s b
* four segments in series make one unit of w/l = 1/40, which puts the ladder gate near 0.58 V
* w = 1 um keeps the 4 nm width draw at 0.4 % for each segment, l = 10 um keeps the
* saturated top segment at a low output conductance
xm1 d g m1 b sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm2 m1 g m2 b sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm3 m2 g m3 b sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm4 m3 g s b sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends

.subckt trimdac_quad d g s b
* two strings of two legs, one unit of conductance on four times the area
xl1 d g m1 b trimdac_leg
xl2 m1 g s b trimdac_leg
xl3 d g m2 b trimdac_leg
xl4 m2 g s b trimdac_leg
.ends

.subckt trimdac_buffer in p q VDD VSS
* minimum drive, the switch gates are static in hold
xn1 q in VSS VSS sg13_lv_nmos w=0.3u l=0.2u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xp1 q in VDD VDD sg13_lv_pmos w=0.6u l=0.2u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xn2 p q VSS VSS sg13_lv_nmos w=0.3u l=0.2u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xp2 p q VDD VDD sg13_lv_pmos w=0.6u l=0.2u as=0.2p ad=0.2p ps=1.88u pd=1.88u
.ends
