* 1 uA at DETN into 1 kohm, 120 times DETP - DETN through a single pole at 1.2 MHz, split in opposite phase over VOUTP and VOUTN on a flat common mode of 60 times DETP - DETN
iinject detn 0 dc 0 ac 1u
rdetn detn 0 1k
vdetp detp 0 0
egain swing 0 detp detn 120
rpole swing pole 1k
cpole pole 0 132.629p
ecommon common 0 detp detn 60
epositive voutp common pole 0 0.5
enegative voutn common pole 0 -0.5
