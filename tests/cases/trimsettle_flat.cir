* detp - detn held at 20 mV whatever the code
.subckt channel vdd vss rfin iref voutp voutn dec ckc slow half code0 code1 code2 code3 code4 code5 code6 code7 detp detn
rrfin rfin vss 50
riref iref vss 10k
rvoutp voutp vss 10k
rvoutn voutn vss 10k
rdec dec vss 10k
vdetp detp vss 30m
vdetn detn vss 10m
.ends channel
