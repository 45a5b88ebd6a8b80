* 8-bit trim dac, mos current divider steered between the detector loads
.subckt trimdac VDD VSS ITRIM HALF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 DETP DETN

* reference, seven segments in series against the ladder's leg of two, so the ladder
* sinks 3.5 ITRIM as 256 units and the unit is ITRIM / 73.1
xref1 r1 ref VSS VSS trimdac_segment
xref2 r2 ref r1 VSS trimdac_segment
xref3 r3 ref r2 VSS trimdac_segment
xref4 r4 ref r3 VSS trimdac_segment
xref5 r5 ref r4 VSS trimdac_segment
xref6 r6 ref r5 VSS trimdac_segment
xref7 ref ref r6 VSS trimdac_segment

* gate buffer
* The ladder gates hold about 24 pF, which the reference leg alone would charge with a time
* constant of about 14 us after power-up. A follower three times the size of the diode above
* the reference drives them instead, with a copy of the reference leg as its load, so the gate
* settles a few us after ITRIM and the follower, not ITRIM, carries the ladder's gate leakage.
* l = 5 um and 50 um2 keep the follower's offset near 0.6 mV sigma
xmr ITRIM ITRIM ref VSS sg13_lv_nmos w=10u l=5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmf pmirror ITRIM gate VSS sg13_lv_nmos w=10u l=5u m=3 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xcopy1 c1 gate VSS VSS trimdac_segment nf=3
xcopy2 c2 gate c1 VSS trimdac_segment nf=3
xcopy3 c3 gate c2 VSS trimdac_segment nf=3
xcopy4 c4 gate c3 VSS trimdac_segment nf=3
xcopy5 c5 gate c4 VSS trimdac_segment nf=3
xcopy6 c6 gate c5 VSS trimdac_segment nf=3
xcopy7 gate gate c6 VSS trimdac_segment nf=3

* bit 7, the mid-scale transition rests on it alone
* five fingers by twenty segments, four times the area per unit of the lower bits
xb7s1 b7s1 gate VSS VSS trimdac_segment nf=5
xb7s2 b7s2 gate b7s1 VSS trimdac_segment nf=5
xb7s3 b7s3 gate b7s2 VSS trimdac_segment nf=5
xb7s4 b7s4 gate b7s3 VSS trimdac_segment nf=5
xb7s5 b7s5 gate b7s4 VSS trimdac_segment nf=5
xb7s6 b7s6 gate b7s5 VSS trimdac_segment nf=5
xb7s7 b7s7 gate b7s6 VSS trimdac_segment nf=5
xb7s8 b7s8 gate b7s7 VSS trimdac_segment nf=5
xb7s9 b7s9 gate b7s8 VSS trimdac_segment nf=5
xb7s10 b7s10 gate b7s9 VSS trimdac_segment nf=5
xb7s11 b7s11 gate b7s10 VSS trimdac_segment nf=5
xb7s12 b7s12 gate b7s11 VSS trimdac_segment nf=5
xb7s13 b7s13 gate b7s12 VSS trimdac_segment nf=5
xb7s14 b7s14 gate b7s13 VSS trimdac_segment nf=5
xb7s15 b7s15 gate b7s14 VSS trimdac_segment nf=5
xb7s16 b7s16 gate b7s15 VSS trimdac_segment nf=5
xb7s17 b7s17 gate b7s16 VSS trimdac_segment nf=5
xb7s18 b7s18 gate b7s17 VSS trimdac_segment nf=5
xb7s19 b7s19 gate b7s18 VSS trimdac_segment nf=5
xb7s20 o7 gate b7s19 VSS trimdac_segment nf=5
xs7s1 s7s1 gate VSS VSS trimdac_segment nf=5
xs7s2 s7s2 gate s7s1 VSS trimdac_segment nf=5
xs7s3 s7s3 gate s7s2 VSS trimdac_segment nf=5
xs7s4 s7s4 gate s7s3 VSS trimdac_segment nf=5
xs7s5 s7s5 gate s7s4 VSS trimdac_segment nf=5
xs7s6 s7s6 gate s7s5 VSS trimdac_segment nf=5
xs7s7 s7s7 gate s7s6 VSS trimdac_segment nf=5
xs7s8 s7s8 gate s7s7 VSS trimdac_segment nf=5
xs7s9 s7s9 gate s7s8 VSS trimdac_segment nf=5
xs7s10 n6 gate s7s9 VSS trimdac_segment nf=5

* bit 6, a third of the bit 7 area
* the s6 element is kept small, because gate leakage into the lower ladder at fast_hot
* moves the mid-scale transition
xb6s1 b6s1 gate n6 VSS trimdac_segment nf=3
xb6s2 b6s2 gate b6s1 VSS trimdac_segment nf=3
xb6s3 b6s3 gate b6s2 VSS trimdac_segment nf=3
xb6s4 b6s4 gate b6s3 VSS trimdac_segment nf=3
xb6s5 b6s5 gate b6s4 VSS trimdac_segment nf=3
xb6s6 b6s6 gate b6s5 VSS trimdac_segment nf=3
xb6s7 b6s7 gate b6s6 VSS trimdac_segment nf=3
xb6s8 b6s8 gate b6s7 VSS trimdac_segment nf=3
xb6s9 b6s9 gate b6s8 VSS trimdac_segment nf=3
xb6s10 b6s10 gate b6s9 VSS trimdac_segment nf=3
xb6s11 b6s11 gate b6s10 VSS trimdac_segment nf=3
xb6s12 o6 gate b6s11 VSS trimdac_segment nf=3
xs6s1 s6s1 gate n6 VSS trimdac_segment nf=2
xs6s2 s6s2 gate s6s1 VSS trimdac_segment nf=2
xs6s3 s6s3 gate s6s2 VSS trimdac_segment nf=2
xs6s4 n5 gate s6s3 VSS trimdac_segment nf=2

* bits 5 to 0, legs of one finger
xb5a b5 gate n5 VSS trimdac_leg
xb5b o5 gate b5 VSS trimdac_leg
xs5 n4 gate n5 VSS trimdac_leg
xb4a b4 gate n4 VSS trimdac_leg
xb4b o4 gate b4 VSS trimdac_leg
xs4 n3 gate n4 VSS trimdac_leg
xb3a b3 gate n3 VSS trimdac_leg
xb3b o3 gate b3 VSS trimdac_leg
xs3 n2 gate n3 VSS trimdac_leg
xb2a b2 gate n2 VSS trimdac_leg
xb2b o2 gate b2 VSS trimdac_leg
xs2 n1 gate n2 VSS trimdac_leg
xb1a b1 gate n1 VSS trimdac_leg
xb1b o1 gate b1 VSS trimdac_leg
xs1 n0 gate n1 VSS trimdac_leg
xb0a b0 gate n0 VSS trimdac_leg
xb0b o0 gate b0 VSS trimdac_leg

* termination, the half-step unit
xtha th gate n0 VSS trimdac_leg
xthb oh gate th VSS trimdac_leg

* output cascodes
* Every ladder output sits at the cascode gate less one Vgs, whatever DETP and DETN do.
* bits 2 to 7 are 0.525 um fingers at about 30 nA/um, so those outputs sit at one voltage
* bits 1, 0 and the half cell stay at one 0.3 um finger, their outputs sit up to 30 mV higher
xc7 m7 cascode o7 VSS sg13_hv_nmos w=16.8u l=0.45u ng=32 as=5.71p ad=5.71p ps=55.36u pd=55.36u
xc6 m6 cascode o6 VSS sg13_hv_nmos w=8.4u l=0.45u ng=16 as=2.86p ad=2.86p ps=27.68u pd=27.68u
xc5 m5 cascode o5 VSS sg13_hv_nmos w=4.2u l=0.45u ng=8 as=1.43p ad=1.43p ps=13.84u pd=13.84u
xc4 m4 cascode o4 VSS sg13_hv_nmos w=2.1u l=0.45u ng=4 as=0.714p ad=0.714p ps=6.92u pd=6.92u
xc3 m3 cascode o3 VSS sg13_hv_nmos w=1.05u l=0.45u ng=2 as=0.357p ad=0.357p ps=3.46u pd=3.46u
xc2 m2 cascode o2 VSS sg13_hv_nmos w=0.525u l=0.45u as=0.179p ad=0.179p ps=1.73u pd=1.73u
xc1 m1 cascode o1 VSS sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xc0 m0 cascode o0 VSS sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xch mh cascode oh VSS sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* steering pairs
* thin oxide in triode, which drops under 20 mV at slow_cold with the gates at VDD
* their gate leakage into the detector loads stays under 0.3 % of a unit
xp7 DETP p7 m7 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn7 DETN q7 m7 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp6 DETP p6 m6 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn6 DETN q6 m6 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp5 DETP p5 m5 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn5 DETN q5 m5 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp4 DETP p4 m4 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xn4 DETN q4 m4 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xp3 DETP p3 m3 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xn3 DETN q3 m3 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xp2 DETP p2 m2 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xn2 DETN q2 m2 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xp1 DETP p1 m1 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xn1 DETN q1 m1 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xp0 DETP p0 m0 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xn0 DETN q0 m0 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xhn DETN ph mh VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xhd VDD qh mh VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* cascode gate level
* The cascode gate takes the lower of two levels, so every cascode stays saturated where
* DETP and DETN sit lowest, and the outputs stay low elsewhere, where the 10 um segments'
* drain dependence would spread the carries. At slow_cold both lie above VDD, and xsource
* holds the gate within 5 mV of VDD.
* detector level, DETP and DETN less 3.2 n Vt, through followers at three times the density
* of xd1 and xd2 at an eighth of the cascode density
xfp VDD DETP level VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfn VDD DETN level VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd1 shift shift level VSS sg13_lv_nmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xd2 cascode cascode shift VSS sg13_hv_nmos w=14.7u l=0.45u ng=28 as=5.0p ad=5.0p ps=48.4u pd=48.4u
* ladder level, the ladder gate less 60 to 90 mV, xd3 at a fourteenth of the cascode density
xd3 cascode cascode gate VSS sg13_hv_nmos w=25.2u l=0.45u ng=48 as=8.57p ad=8.57p ps=86.1u pd=86.1u
* currents from the follower's, a sixteenth into the cascode gate and three sixteenths into
* the level sink
* the diode also brings xmf's drain near that of xmr, so the gate stays within 10 mV of ref
xmirror pmirror pmirror VDD VDD sg13_lv_pmos w=32u l=1u ng=4 as=5.44p ad=4.64p ps=35.36u pd=33.36u
xsource cascode pmirror VDD VDD sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsinkref nsink pmirror VDD VDD sg13_lv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsinkdiode nsink nsink VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsink level nsink VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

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
xw6 gate VSS cparasitic c=40f
xw7 cascode VSS cparasitic c=10f
.ends

.subckt trimdac_leg d g s b
xm1 d g m b trimdac_segment
xm2 m g s b trimdac_segment
.ends

.subckt trimdac_segment d g s b nf=1
* Every element is built of this 1.2 um / 10 um finger, so the ladder ratios hold whatever
* the threshold's dependence on width and length. 10 um is the longest length the kit's lv
* model is fitted for, and 12 um2 a finger holds the mid-scale transition's matching.
* parallel segments are fingers of one device, which takes one 4 nm width draw on nf fingers
xm d g s b sg13_lv_nmos w={nf*1.2u} l=10u ng={nf} as={nf*0.408p} ad={nf*0.408p} ps={nf*3.08u} pd={nf*3.08u}
.ends

.subckt trimdac_buffer in p q VDD VSS
* minimum drive, the switch gates are static in hold
xn1 q in VSS VSS sg13_lv_nmos w=0.3u l=0.2u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xp1 q in VDD VDD sg13_lv_pmos w=0.6u l=0.2u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xn2 p q VSS VSS sg13_lv_nmos w=0.3u l=0.2u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xp2 p q VDD VDD sg13_lv_pmos w=0.6u l=0.2u as=0.2p ad=0.2p ps=1.88u pd=1.88u
.ends
