* comparator_offset_3mv.cir with the filter nodes named filterp and filtern, so xdut.fp and xdut.fn are missing
.subckt comparator vdd vss inp inn ckc slow dec

* input filter
efp fpsource vss inp vss 1
efn fnsource vss inn vss 1
rfp fpsource filterp 100k
rfn fnsource filtern 100k
cfp filterp vss 150f
cfn filtern vss 150f

* slow capacitor, both plates at vss while slow is low
sslowp filterp csp slow vss slowon
sslown filtern csn slow vss slowon
sgroundp csp vss vss slow slowoff
sgroundn csn vss vss slow slowoff
cslow csp csn 3.425p

* decision
* The master samples while ckc is low and the slave passes it on while ckc is high. Their
* thresholds sit either side of half supply so the two are never open together.
bdecide decision vss v = (v(filterp) - v(filtern) > (v(held) > 0.6 ? 2.5m : 3.5m)) ? v(vdd) : 0
smaster decision master vss ckc masteron
cmaster master vss 0.1p
emaster buffered vss master vss 1
sslave buffered held ckc vss slaveon
cheld held vss 0.1p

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
