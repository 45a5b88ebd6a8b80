* comparator_offset_3mv.cir with a 2.5 us leak from the held decision to vss, so a held high decision droops 0.22 V by the next clock
.subckt comparator vdd vss inp inn ckc slow dec

* input filter
efp fpsource vss inp vss 1
efn fnsource vss inn vss 1
rfp fpsource fp 100k
rfn fnsource fn 100k
cfp fp vss 150f
cfn fn vss 150f

* slow capacitor, both plates at vss while slow is low
sslowp fp csp slow vss slowon
sslown fn csn slow vss slowon
sgroundp csp vss vss slow slowoff
sgroundn csn vss vss slow slowoff
cslow csp csn 3.425p

* decision
* The master samples while ckc is low and the slave passes it on while ckc is high. Their
* thresholds sit either side of half supply so the two are never open together.
bdecide decision vss v = (v(fp) - v(fn) > (v(held) > 0.6 ? 2.5m : 3.5m)) ? v(vdd) : 0
smaster decision master vss ckc masteron
cmaster master vss 0.1p
emaster buffered vss master vss 1
sslave buffered held ckc vss slaveon
cheld held vss 0.1p
rleak held vss 25Meg

* output
bout vss dec i = (v(held) - v(dec))/(v(held) > 0.6 ? 2.5k : 1.5k)

* supply, 10 uA only while ckc is high
ridle vdd vss 24Meg
bclock vdd vss i = 10u*(v(ckc) > 0.6)

* thresholds for a 1.2 V supply
.model slowon sw vt=0.6 ron=100 roff=1e12
.model slowoff sw vt=-0.6 ron=100 roff=1e12
.model masteron sw vt=-0.55 ron=100 roff=1e12
.model slaveon sw vt=0.65 ron=100 roff=1e12
.ends comparator
