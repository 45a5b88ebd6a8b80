* fake channel at -40 C and 1.08 V as in op_pair_lowest.cir, with the bias block missing its y4 node
.temp -40
vdd VDD 0 1.08
rload VDD 0 12k
xdut IREF voutp voutn detp detn channel

.subckt channel iref voutp voutn detp detn
xcore core
xgain gain
xbias bias
viref iref 0 0.80
vprep prep 0 0.86
vitrim itrim 0 0.75

* 100 times DETP - DETN to the output through a pole at 1 kHz
vdetp detp 0 dc 0.56 ac 1m
vdetn detn 0 0.56
egain swing 0 detp detn 100
vlevel level swing 0.35
rpole level voutp 1k
cpole voutp 0 159.155n
vvoutn voutn 0 0.35
.ends

.subckt core
vcs cs 0 0.30
vn1p n1p 0 0.42
vbdum bdum 0 0.80
verf erf 0 0.10
vedum edum 0 0.11
.ends

.subckt gain
vcs cs 0 0.40
voutp outp 0 0.80
.ends

.subckt bias
vx2 x2 0 0.50
vsrc src 0 0.20
vg1c g1c 0 0.65
.ends
