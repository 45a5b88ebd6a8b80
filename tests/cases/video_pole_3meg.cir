* 1 uA at DETN into 2 kohm, 50 times DETP - DETN through a single pole at 3 MHz to VOUTP
iinject detn 0 dc 0 ac 1u
rdetn detn 0 2k
vdetp detp 0 0
egain swing 0 detp detn 50
rpole swing voutp 1k
cpole voutp 0 53.0516p
vvoutn voutn 0 0
