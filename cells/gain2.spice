* second gain stage and output followers
.subckt gain2 VDD VSS PREP PREN VOUTP VOUTN VBN

* gm/id 25, 20/1 instead of 40/2 quarters the gate load on PREP, whose pole set the bandwidth
xma outn PREP cs VSS sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmb outp PREN cs VSS sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* 12 uA tail, six bias units
xmt cs VBN VSS VSS sg13_hv_nmos w=20u l=5u ng=2 m=6 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* loads
* 35 kohm, 0.22 V drop at 6.2 uA, stage gain 4.3
* The gain sits in the cascoded preamplifier. Here the pair's output conductance is a fifth to
* a third of the load's and still takes 9 % from the stage gain between -40 and 85 C.
xrp VDD outp VSS rppd w=1u l=135u b=0
xrn VDD outn VSS rppd w=1u l=135u b=0

* neutralisation
* 15 fF, about the pair's gate-drain capacitance
xcnp PREP outp cap_cmim w=3.2u l=3.2u
xcnn PREN outn cap_cmim w=3.2u l=3.2u

* followers
* w/l = 1 sets v_gs near 0.5 V, so VOUT stays about where the PMOS-input comparator had it
xmfp VDD outp VOUTP VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfn VDD outn VOUTN VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 8.4 uA each, four units, the follower pole into 1 pF stays above 10 MHz
xmsp VOUTP VBN VSS VSS sg13_hv_nmos w=20u l=5u ng=2 m=4 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmsn VOUTN VBN VSS VSS sg13_hv_nmos w=20u l=5u ng=2 m=4 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* wire loads
xw1 outp VSS cparasitic c=10f
xw2 outn VSS cparasitic c=10f
xw3 cs VSS cparasitic c=5f
.ends gain2
