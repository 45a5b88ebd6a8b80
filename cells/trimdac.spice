* 8-bit trim dac, mos current divider steered between the detector loads
.subckt trimdac VDD VSS ITRIM HALF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 DETP DETN

* reference, seven segments in series against the ladder's leg of two, so the ladder
* sinks 3.5 ITRIM and the unit is ITRIM / 73
* at this ratio the gate stays near 0.57 V at slow_cold, where the outputs keep the top
* segments saturated
* the ladder gate leakage of 12 nA (86 nA at fast_hot) is drawn from ITRIM, and about 24 pF
* of gate against 1.7 uS gives a 14 us time constant at power-up
xref1 r1 ITRIM VSS VSS trimdac_segment
xref2 r2 ITRIM r1 VSS trimdac_segment
xref3 r3 ITRIM r2 VSS trimdac_segment
xref4 r4 ITRIM r3 VSS trimdac_segment
xref5 r5 ITRIM r4 VSS trimdac_segment
xref6 r6 ITRIM r5 VSS trimdac_segment
xref7 ITRIM ITRIM r6 VSS trimdac_segment

* bit 7, the mid-scale transition rests on it alone
* five fingers by twenty segments, four times the area per unit of the lower bits
xb7s1 b7s1 ITRIM VSS VSS trimdac_segment nf=5
xb7s2 b7s2 ITRIM b7s1 VSS trimdac_segment nf=5
xb7s3 b7s3 ITRIM b7s2 VSS trimdac_segment nf=5
xb7s4 b7s4 ITRIM b7s3 VSS trimdac_segment nf=5
xb7s5 b7s5 ITRIM b7s4 VSS trimdac_segment nf=5
xb7s6 b7s6 ITRIM b7s5 VSS trimdac_segment nf=5
xb7s7 b7s7 ITRIM b7s6 VSS trimdac_segment nf=5
xb7s8 b7s8 ITRIM b7s7 VSS trimdac_segment nf=5
xb7s9 b7s9 ITRIM b7s8 VSS trimdac_segment nf=5
xb7s10 b7s10 ITRIM b7s9 VSS trimdac_segment nf=5
xb7s11 b7s11 ITRIM b7s10 VSS trimdac_segment nf=5
xb7s12 b7s12 ITRIM b7s11 VSS trimdac_segment nf=5
xb7s13 b7s13 ITRIM b7s12 VSS trimdac_segment nf=5
xb7s14 b7s14 ITRIM b7s13 VSS trimdac_segment nf=5
xb7s15 b7s15 ITRIM b7s14 VSS trimdac_segment nf=5
xb7s16 b7s16 ITRIM b7s15 VSS trimdac_segment nf=5
xb7s17 b7s17 ITRIM b7s16 VSS trimdac_segment nf=5
xb7s18 b7s18 ITRIM b7s17 VSS trimdac_segment nf=5
xb7s19 b7s19 ITRIM b7s18 VSS trimdac_segment nf=5
xb7s20 o7 ITRIM b7s19 VSS trimdac_segment nf=5
xs7s1 s7s1 ITRIM VSS VSS trimdac_segment nf=5
xs7s2 s7s2 ITRIM s7s1 VSS trimdac_segment nf=5
xs7s3 s7s3 ITRIM s7s2 VSS trimdac_segment nf=5
xs7s4 s7s4 ITRIM s7s3 VSS trimdac_segment nf=5
xs7s5 s7s5 ITRIM s7s4 VSS trimdac_segment nf=5
xs7s6 s7s6 ITRIM s7s5 VSS trimdac_segment nf=5
xs7s7 s7s7 ITRIM s7s6 VSS trimdac_segment nf=5
xs7s8 s7s8 ITRIM s7s7 VSS trimdac_segment nf=5
xs7s9 s7s9 ITRIM s7s8 VSS trimdac_segment nf=5
xs7s10 n6 ITRIM s7s9 VSS trimdac_segment nf=5

* bit 6, a third of the bit 7 area
* the s6 element is kept small, because gate leakage into the lower ladder at fast_hot
* moves the mid-scale transition
xb6s1 b6s1 ITRIM n6 VSS trimdac_segment nf=3
xb6s2 b6s2 ITRIM b6s1 VSS trimdac_segment nf=3
xb6s3 b6s3 ITRIM b6s2 VSS trimdac_segment nf=3
xb6s4 b6s4 ITRIM b6s3 VSS trimdac_segment nf=3
xb6s5 b6s5 ITRIM b6s4 VSS trimdac_segment nf=3
xb6s6 b6s6 ITRIM b6s5 VSS trimdac_segment nf=3
xb6s7 b6s7 ITRIM b6s6 VSS trimdac_segment nf=3
xb6s8 b6s8 ITRIM b6s7 VSS trimdac_segment nf=3
xb6s9 b6s9 ITRIM b6s8 VSS trimdac_segment nf=3
xb6s10 b6s10 ITRIM b6s9 VSS trimdac_segment nf=3
xb6s11 b6s11 ITRIM b6s10 VSS trimdac_segment nf=3
xb6s12 o6 ITRIM b6s11 VSS trimdac_segment nf=3
xs6s1 s6s1 ITRIM n6 VSS trimdac_segment nf=2
xs6s2 s6s2 ITRIM s6s1 VSS trimdac_segment nf=2
xs6s3 s6s3 ITRIM s6s2 VSS trimdac_segment nf=2
xs6s4 n5 ITRIM s6s3 VSS trimdac_segment nf=2

* bits 5 to 0, legs of one finger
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
* bits 2 to 7 are 0.525 um fingers at 60 nA/um, so every output sits at the same voltage
xp7 DETP p7 o7 VSS sg13_hv_nmos w=16.8u l=0.45u ng=32 as=5.71p ad=5.71p ps=55.36u pd=55.36u
xn7 DETN q7 o7 VSS sg13_hv_nmos w=16.8u l=0.45u ng=32 as=5.71p ad=5.71p ps=55.36u pd=55.36u
xp6 DETP p6 o6 VSS sg13_hv_nmos w=8.4u l=0.45u ng=16 as=2.86p ad=2.86p ps=27.68u pd=27.68u
xn6 DETN q6 o6 VSS sg13_hv_nmos w=8.4u l=0.45u ng=16 as=2.86p ad=2.86p ps=27.68u pd=27.68u
xp5 DETP p5 o5 VSS sg13_hv_nmos w=4.2u l=0.45u ng=8 as=1.43p ad=1.43p ps=13.84u pd=13.84u
xn5 DETN q5 o5 VSS sg13_hv_nmos w=4.2u l=0.45u ng=8 as=1.43p ad=1.43p ps=13.84u pd=13.84u
xp4 DETP p4 o4 VSS sg13_hv_nmos w=2.1u l=0.45u ng=4 as=0.714p ad=0.714p ps=6.92u pd=6.92u
xn4 DETN q4 o4 VSS sg13_hv_nmos w=2.1u l=0.45u ng=4 as=0.714p ad=0.714p ps=6.92u pd=6.92u
xp3 DETP p3 o3 VSS sg13_hv_nmos w=1.05u l=0.45u ng=2 as=0.357p ad=0.357p ps=3.46u pd=3.46u
xn3 DETN q3 o3 VSS sg13_hv_nmos w=1.05u l=0.45u ng=2 as=0.357p ad=0.357p ps=3.46u pd=3.46u
xp2 DETP p2 o2 VSS sg13_hv_nmos w=0.525u l=0.45u as=0.179p ad=0.179p ps=1.73u pd=1.73u
xn2 DETN q2 o2 VSS sg13_hv_nmos w=0.525u l=0.45u as=0.179p ad=0.179p ps=1.73u pd=1.73u
* bits 1, 0 and the half cell stay at one 0.3 um finger, their outputs sit up to 30 mV
* higher, under 1 % of a unit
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
xm1 d g m b trimdac_segment
xm2 m g s b trimdac_segment
.ends

.subckt trimdac_segment d g s b nf=1
* every element is built of this 1 um / 12 um finger, so the ladder ratios hold whatever
* the threshold's dependence on width and length
* parallel segments are fingers of one device, which takes one 4 nm width draw on nf um
xm d g s b sg13_lv_nmos w={nf*1u} l=12u ng={nf} as={nf*0.34p} ad={nf*0.34p} ps={nf*2.68u} pd={nf*2.68u}
.ends

.subckt trimdac_buffer in p q VDD VSS
* minimum drive, the switch gates are static in hold
xn1 q in VSS VSS sg13_lv_nmos w=0.3u l=0.2u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xp1 q in VDD VDD sg13_lv_pmos w=0.6u l=0.2u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xn2 p q VSS VSS sg13_lv_nmos w=0.3u l=0.2u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xp2 p q VDD VDD sg13_lv_pmos w=0.6u l=0.2u as=0.2p ad=0.2p ps=1.88u pd=1.88u
.ends
