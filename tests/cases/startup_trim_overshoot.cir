* ramp of 30 us; the bit 7 current (as volts) overshoots to 800 nA and is 600 nA at 40 us, against 500 nA at the full supply
.param ramp = 30u
vunit unit_current 0 pwl(0 0 30u 2u)
vgain gain_current 0 pwl(0 0 30u 20u)
vtrim trim_current 0 dc 500n pwl(0 0 30u 800n 40u 600n 60u 500n)
