* thermal noise of 10 kohm on VOUTP and 30 kohm on VOUTN at 27 C; the current at DETN reaches VOUTP through noiseless controlled sources
iinject detn 0 dc 0 ac 1u
gdetn detn 0 detn 0 1m
gdrive 0 voutp detn 0 1m
rvoutp voutp 0 10k
rvoutn voutn 0 30k
