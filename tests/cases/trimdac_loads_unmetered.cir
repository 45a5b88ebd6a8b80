* the trimdac loads with a 1 milliohm link in place of the DETN meter
.param vdd = 1.2
vsupply vdd 0 {vdd}
vground vss 0 0
iitrim vdd itrim 320n
rp vdd detp 30k
rn vdd detn 30k
icollp detp 0 10u
icolln detn 0 10u
vmeterp detp detp_dac 0
rlink detn detn_dac 1m
