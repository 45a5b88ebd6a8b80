* detector pair, reference, loads and preamplifier
.subckt core VDD VSS RFIN IREF DETP DETN PREP PREN VBN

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
* 50 ohm reactance at 35 GHz, absorbed by the match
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
* common-mode drop of 0.33 V, which keeps the preamp pair saturated at fast_hot
xrcm VDD top VSS rppd w=2u l=127u b=0
xctop top VSS cap_cmim w=26u l=26u
* removes 35 GHz from the outputs, 10 MHz pole with the load
xclp DETP VSS cap_cmim w=18.3u l=18.3u
xcln DETN VSS cap_cmim w=18.3u l=18.3u

* preamplifier pair, gm/id 26, l = 2 um for ro, 0.3 mV sigma, its gate sets the DETP pole
xma PREN DETP cs VSS sg13_lv_nmos w=75u l=2u as=25.5p ad=25.5p ps=150.68u pd=150.68u
xmb PREP DETN cs VSS sg13_lv_nmos w=75u l=2u as=25.5p ad=25.5p ps=150.68u pd=150.68u
* 20 uA tail, eight units of the bias diode
xmt cs VBN VSS VSS sg13_lv_nmos w=20u l=10u m=8 as=6.8p ad=6.8p ps=40.68u pd=40.68u
* 44 kohm, 0.44 V drop at 10 uA
xrpp VDD PREP VSS rppd w=1u l=171u b=0
xrpn VDD PREN VSS rppd w=1u l=171u b=0
.ends core
