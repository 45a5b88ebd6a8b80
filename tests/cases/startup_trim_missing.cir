* ramp of 4 us with the tail currents only, no bit 7 current
.param ramp = 4u
vunit unit_current 0 pwl(0 0 4u 2u)
vgain gain_current 0 pwl(0 0 4u 20u)
