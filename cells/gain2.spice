* second gain stage and output followers
.subckt gain2 VDD VSS PREP PREN VOUTP VOUTN VBN VBP

xma outn PREP cs VSS sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xmb outp PREN cs VSS sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
* 15 uA tail, six bias units
xmt cs VBN VSS VSS sg13_lv_nmos w=20u l=10u ng=2 m=6 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* bleeds and loads
* the bleed carries half of each 7 uA drain current, 120 kohm at a 0.41 V drop
xmbp outp VBP VDD VDD sg13_lv_pmos w=14u l=2u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u
xmbn outn VBP VDD VDD sg13_lv_pmos w=14u l=2u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u
xrp VDD outp VSS rppd w=1u l=467u b=0
xrn VDD outn VSS rppd w=1u l=467u b=0

* neutralisation
xcnp PREP outp cap_cmim w=4.5u l=4.5u
xcnn PREN outn cap_cmim w=4.5u l=4.5u

* followers, 5 uA each
xmfp VDD outp VOUTP VSS sg13_lv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmfn VDD outn VOUTN VSS sg13_lv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmsp VOUTP VBN VSS VSS sg13_lv_nmos w=20u l=10u ng=2 m=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmsn VOUTN VBN VSS VSS sg13_lv_nmos w=20u l=10u ng=2 m=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* wire loads
xw1 outp VSS cparasitic c=10f
xw2 outn VSS cparasitic c=10f
xw3 cs VSS cparasitic c=5f
.ends gain2
