* ramp of 4 us; the bit 7 current (as volts) is 200 nA at 10 us and 450 nA at 14 us, and 500 nA at the full supply
.param ramp = 4u
vunit unit_current 0 pwl(0 0 4u 2u)
vgain gain_current 0 pwl(0 0 4u 20u)
vtrim trim_current 0 dc 500n pwl(0 0 4u 50n 10u 200n 14u 450n 30u 500n)
