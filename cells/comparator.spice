.subckt comparator VDD VSS INP INN CKC SLOW DEC

* clock inverter
* drives the tail gate and four reset gates with 0.24 ns edges
xmckp CKB CKC VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmckn CKB CKC VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcckb CKB VSS cparasitic c=3f

* slow setting inverters
* minimum, they switch once a calibration
xmslowp1 SLOWB SLOW VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmslown1 SLOWB SLOW VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmslowp2 SLOWD SLOWB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmslown2 SLOWD SLOWB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcslowb SLOWB VSS cparasitic c=2f
xcslowd SLOWD VSS cparasitic c=2f

* input filter
* 100 kOhm sets the slow time constant with a small slow capacitor
xrfp INP FP VSS rppd w=0.5u l=96u b=1
xrfn INN FN VSS rppd w=0.5u l=96u b=1
* 54 fF beside 0.17 pF of pair gate keeps the fast time constant near 15 ns
xcfp FP VSS cap_cmim w=6u l=6u
xcfn FN VSS cap_cmim w=6u l=6u
xcwfp FP VSS cparasitic c=5f
xcwfn FN VSS cparasitic c=5f

* slow setting
* Both plates of the slow capacitor are held at VSS while SLOW is low, so it holds no
* differential charge and the first fine trial can only lag the input, never change its sign.
* A plate left floating between off switches stopped the operating point in the cold.
* 1 um switches are a few kOhm on, far below the 100 kOhm filter arm
xmslowcp FP SLOWD CSP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmslowcn FN SLOWD CSN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmslowgp CSP SLOWB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmslowgn CSN SLOWB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 3.5 pF across the pair is 6.9 pF to each arm for the difference, 0.7 us with 100 kOhm,
* which takes the fine decisions' chain noise to 0.3 step and still settles a 4-step trial to 0.5 step
xcslow CSP CSN cap_cmim w=48u l=48u
xcwsp CSP VSS cparasitic c=4f
xcwsn CSN VSS cparasitic c=4f

* strongarm
* 16 uA tail keeps the pair near gm/id 13, which divides the latch offsets by the integration gain
xmtail TAIL CKB VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* W L 12 um2, 0.64 mV sigma each, gm/id 13 at 8 uA
* The pair bulk is tied to its source to keep headroom at 0.21 V common mode.
xminp XN FP TAIL TAIL sg13_lv_pmos w=12u l=1u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xminn XP FN TAIL TAIL sg13_lv_pmos w=12u l=1u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
* 4 um2, 1.1 mV sigma each, 0.3 of it reaches the input
xmlatchpp LN LP XN VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmlatchpn LP LN XP VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 16 um2, 1 mV sigma each, 0.2 of it reaches the input
xmlatchnp LN LP VSS VSS sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmlatchnn LP LN VSS VSS sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* minimum, off before the decision starts
xmresetxn XN CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmresetxp XP CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmresetln LN CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmresetlp LP CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xctail TAIL VSS cparasitic c=3f
xcxn XN VSS cparasitic c=2f
xcxp XP VSS cparasitic c=2f
xcln LN VSS cparasitic c=2f
xclp LP VSS cparasitic c=2f

* latch buffers
* Each strongarm output drives an inverter that always starts from the reset state,
* so its load does not depend on the held decision and the trip point shows no hysteresis.
* small first stage, about 2 fF on each output
xmbufferpp LPB LP VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmbufferpn LPB LP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmbuffernp LNB LN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmbuffernn LNB LN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
* drives two latch gates
xmsetp SET LPB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsetn SET LPB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmclearp CLEAR LNB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmclearn CLEAR LNB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcset SET VSS cparasitic c=1f
xcclear CLEAR VSS cparasitic c=1f

* nor latch
* minimum, series pmos at twice the nmos width
xmqp1 QS CLEAR VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmqp2 Q QB QS VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmqn1 Q CLEAR VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmqn2 Q QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmqbp1 QBS SET VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmqbp2 QB Q QBS VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmqbn1 QB SET VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmqbn2 QB Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcq Q VSS cparasitic c=1f
xcqb QB VSS cparasitic c=1f

* output inverter
* 3.4 ns edge into 1 pF
xmoutp DEC QB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmoutn DEC QB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcdec DEC VSS cparasitic c=2f

.ends comparator
