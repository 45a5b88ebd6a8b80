* ka-band passive detection channel, analog blocks
* DETP and DETN are brought out as test points for the benches' injection
.subckt channel VDD VSS RFIN IREF VOUTP VOUTN DEC CKC SLOW HALF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 DETP DETN
xbias VDD VSS vbn vbp vbl itrim bias
xcore VDD VSS RFIN IREF DETP DETN prep pren vbn vbl core
xgain VDD VSS prep pren VOUTP VOUTN vbn gain2
xtrim VDD VSS itrim HALF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 DETP DETN trimdac
xcomp VDD VSS VOUTP VOUTN CKC SLOW DEC comparator
.ends channel
