* 30 kohm detector loads at 10 uA, metered DAC outputs and the 320 nA trim reference at 1.2 V
.param vdd = 1.2
vsupply vdd 0 {vdd}
vground vss 0 0
iitrim vdd itrim 320n
rp vdd detp 30k
rn vdd detn 30k
icollp detp 0 10u
icolln detn 0 10u
vmeterp detp detp_dac 0
vmetern detn detn_dac 0
