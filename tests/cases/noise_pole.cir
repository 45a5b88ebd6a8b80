* thermal noise of 40 kohm on VOUTP at 27 C behind a pole at 100 kHz, VOUTN held at 0 V; the current at DETN reaches VOUTP through noiseless controlled sources
iinject detn 0 dc 0 ac 1u
gdetn detn 0 detn 0 1m
gdrive 0 voutp detn 0 1m
rvoutp voutp 0 40k
cvoutp voutp 0 39.7887p
vvoutn voutn 0 0
