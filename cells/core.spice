* detector pair, reference, loads and preamplifier
.subckt core VDD VSS RFIN IREF DETP DETN PREP PREN VBN VBL

* reference, four npn like each side so the mirror is 1:1
* self-heating is off, 1.3 uW a device heats it by 0.01 K, and the thermal node stalled
* the operating point in the cold
xqr1 IREF IREF eref VSS npn13G2 Nx=1 selft=0
xqr2 IREF IREF eref VSS npn13G2 Nx=1 selft=0
xqr3 IREF IREF eref VSS npn13G2 Nx=1 selft=0
xqr4 IREF IREF eref VSS npn13G2 Nx=1 selft=0
* 100 mV at 10 uA, as each side
xrer eref VSS VSS rppd w=1u l=37.5u b=0

* base feeds
* 5 kohm keeps its noise under the load's
xrbr IREF brf VSS rppd w=0.5u l=9.5u b=0
xrbd IREF bdum VSS rppd w=0.5u l=9.5u b=0
* 33 ohm reactance at 35 GHz, absorbed by the match
xccp RFIN brf cap_cmim w=9.5u l=9.5u
xcbd bdum VSS cap_cmim w=26u l=26u

* rf side, 2.5 uA each
xq1 DETN brf erf VSS npn13G2 Nx=1 selft=0
xq2 DETN brf erf VSS npn13G2 Nx=1 selft=0
xq3 DETN brf erf VSS npn13G2 Nx=1 selft=0
xq4 DETN brf erf VSS npn13G2 Nx=1 selft=0
* 1 + gm re = 4.8 at dc and video
xrer2 erf VSS VSS rppd w=1u l=37.5u b=0
* 0.5 pF grounds the emitter at 35 GHz and sits at 32 MHz with re
xcer erf VSS cap_cmim w=18.3u l=18.3u

* dummy side
xq5 DETP bdum edum VSS npn13G2 Nx=1 selft=0
xq6 DETP bdum edum VSS npn13G2 Nx=1 selft=0
xq7 DETP bdum edum VSS npn13G2 Nx=1 selft=0
xq8 DETP bdum edum VSS npn13G2 Nx=1 selft=0
xred edum VSS VSS rppd w=1u l=37.5u b=0
xced edum VSS cap_cmim w=18.3u l=18.3u

* loads, 30 kohm
xrlp top DETP VSS rppd w=1u l=115u b=0
xrln top DETN VSS rppd w=1u l=115u b=0
* common-mode drop of 0.18 V, which keeps the npn V_CE at 0.4 V or more at ss, 85 C and 1.08 V
* with wcs resistors, and leaves the cascode its drain at ff, 85 C and 1.08 V with bcs ones
xrcm VDD top VSS rppd w=2u l=70u b=0
xctop top VSS cap_cmim w=26u l=26u
* removes 35 GHz from the outputs, 10 MHz pole with the load
xclp DETP VSS cap_cmim w=18.3u l=18.3u
xcln DETN VSS cap_cmim w=18.3u l=18.3u

* preamplifier pair, gm/id 25, l = 2 um, 0.3 mV sigma
* fingers of 10 um or less, wider single fingers leave the fitted range of the models
xma n1n DETP cs VSS sg13_lv_nmos w=75u l=2u ng=8 as=17.06p ad=14.25p ps=97.39u pd=78.04u
xmb n1p DETN cs VSS sg13_lv_nmos w=75u l=2u ng=8 as=17.06p ad=14.25p ps=97.39u pd=78.04u
* 21 uA tail, ten units of the bias diode, 0.7 of 2 iref at slow_cold
xmt cs VBN VSS VSS sg13_hv_nmos w=20u l=5u ng=2 m=10 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* cascodes
* The uncascoded pair's output conductance was half the load conductance and grew with its
* ptat current, so the chain gain fell by a third from -40 to 85 C.
* gates on top, 0.3 V above DETP, leave the pair its drain
* w = 15 um splits the room between the pair's drain and the cascode's at ff, 85 C and 1.08 V
xmca PREN top n1n VSS sg13_lv_nmos w=15u l=2u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
xmcb PREP top n1p VSS sg13_lv_nmos w=15u l=2u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u

* bleeds and loads
* 8.7 uA of each 10.5 uA drain current comes from the bleed, so the 152 kohm load drops 0.28 V
* and the stage gain is 32
* gm/id 18, the bleeds add 60 % to the pair's noise power and 0.1 mV sigma at its input
xmbp PREP VBL VDD VDD sg13_lv_pmos w=66u l=2u ng=8 as=15.02p ad=12.54p ps=86.14u pd=69.04u
xmbn PREN VBL VDD VDD sg13_lv_pmos w=66u l=2u ng=8 as=15.02p ad=12.54p ps=86.14u pd=69.04u
xrpp VDD PREP VSS rppd w=1u l=590u b=0
xrpn VDD PREN VSS rppd w=1u l=590u b=0

.ends core
