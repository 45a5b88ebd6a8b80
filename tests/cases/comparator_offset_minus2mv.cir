* decision at each ckc rise with -2 mV offset and 0.5 mV hysteresis, filters of 15 ns and 1 us, 1.5 ns rise and 3 ns fall into 1 pF, 120 nA idle
.subckt comparator vdd vss inp inn ckc slow dec

* input filter
* The fast filter doubles to 30 ns while a high decision is held, so the falling coarse
* trial settles last. The slow filter and the ramp never see it.
efp fpsource vss inp vss 1
efn fnsource vss inn vss 1
bfp vss fp i = (v(fpsource) - v(fp))/((v(held) > 0.6) && (v(slow) < 0.6) ? 200k : 100k)
bfn vss fn i = (v(fnsource) - v(fn))/((v(held) > 0.6) && (v(slow) < 0.6) ? 200k : 100k)
cfp fp vss 150f
cfn fn vss 150f

* slow capacitor, both plates at vss while slow is low
sslowp fp csp slow vss slowon
sslown fn csn slow vss slowon
sgroundp csp vss vss slow slowoff
sgroundn csn vss vss slow slowoff
cslow csp csn 4.925p

* decision
* The master samples while ckc is low and the slave passes it on while ckc is high. Their
* thresholds sit either side of half supply so the two are never open together.
bdecide decision vss v = (v(fp) - v(fn) > (v(held) > 0.6 ? -2.25m : -1.75m)) ? v(vdd) : 0
smaster decision master vss ckc masteron
cmaster master vss 0.1p
emaster buffered vss master vss 1
sslave buffered held ckc vss slaveon
cheld held vss 0.1p

* output
bout vss dec i = (v(held) - v(dec))/(v(held) > 0.6 ? 1.5k : 3k)

* supply, 10 uA only while ckc is high
ridle vdd vss 10Meg
bclock vdd vss i = 10u*(v(ckc) > 0.6)

* thresholds for a 1.2 V supply
.model slowon sw vt=0.6 ron=100 roff=1e12
.model slowoff sw vt=-0.6 ron=100 roff=1e12
.model masteron sw vt=-0.55 ron=100 roff=1e12
.model slaveon sw vt=0.65 ron=100 roff=1e12
.ends comparator
