* thermal noise of 10 kohm on VOUTP and 30 kohm on VOUTN at 27 C, with no source at DETN for the noise analysis to refer to
rvoutp voutp 0 10k
rvoutn voutn 0 30k
