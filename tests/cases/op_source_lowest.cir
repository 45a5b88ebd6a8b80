* fake channel at -40 C and 1.08 V with every node op.sp reads held at a known voltage; the bias source has the least margin, the preamp pair the next
.temp -40
vdd VDD 0 1.08
rload VDD 0 10.8k
xdut IREF voutp voutn detp detn channel

.subckt channel iref voutp voutn detp detn
xcore core
xgain gain
xbias bias
viref iref 0 0.80
vprep prep 0 0.86
vitrim itrim 0 0.75

* 20 times DETP - DETN on each output in opposite phase, flat at 1 kHz
vdetp detp 0 dc 0.56 ac 1m
vdetn detn 0 0.56
epositive swingp 0 detp detn 20
enegative swingn 0 detp detn -20
vlevelp voutp swingp 0.35
vleveln voutn swingn 0.35
.ends

.subckt core
vcs cs 0 0.30
vn1p n1p 0 0.44
vbdum bdum 0 0.80
verf erf 0 0.12
vedum edum 0 0.105
.ends

.subckt gain
vcs cs 0 0.40
voutp outp 0 0.80
.ends

.subckt bias
vx2 x2 0 0.50
vsrc src 0 0.20
vy4 y4 0 0.90
vg1c g1c 0 0.65
.ends
