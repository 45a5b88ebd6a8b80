* the trim dac of trimsettle_pole_100ns.cir with the detn port left out of the channel
.subckt channel vdd vss rfin iref voutp voutn dec ckc slow half code0 code1 code2 code3 code4 code5 code6 code7 detp
rrfin rfin vss 50
riref iref vss 10k
rvoutp voutp vss 10k
rvoutn voutn vss 10k
rdec dec vss 10k

* trim dac
btarget target vss v = 20m - 200u*(v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4)
+ + 32*v(code5) + 64*v(code6) + 136*v(code7))/v(vdd)

* detector pole
bpole vss detp i = (v(target) - v(detp))/1k
cpole detp vss 100p
.ends channel
