* second gain stage and output followers
.subckt gain2 VDD VSS PREP PREN VOUTP VOUTN VBN

xma outn PREP cs VSS sg13_lv_nmos w=40u l=2u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xmb outp PREN cs VSS sg13_lv_nmos w=40u l=2u as=13.6p ad=13.6p ps=80.68u pd=80.68u
* 15 uA tail, six bias units
xmt cs VBN VSS VSS sg13_lv_nmos w=20u l=10u m=6 as=6.8p ad=6.8p ps=40.68u pd=40.68u
* 61 kohm, 0.45 V drop at 7.5 uA
xrp VDD outp VSS rppd w=1u l=236u b=0
xrn VDD outn VSS rppd w=1u l=236u b=0

* followers, 5 uA each
xmfp VDD outp VOUTP VSS sg13_lv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmfn VDD outn VOUTN VSS sg13_lv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmsp VOUTP VBN VSS VSS sg13_lv_nmos w=20u l=10u m=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmsn VOUTN VBN VSS VSS sg13_lv_nmos w=20u l=10u m=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* wire loads
xw1 outp VSS cparasitic c=10f
xw2 outn VSS cparasitic c=10f
xw3 cs VSS cparasitic c=5f
.ends gain2
