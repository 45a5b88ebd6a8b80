* ramp of 4 us; the unit current (as volts) rises to 6 uA, falls to 1.8 uA at 19 us, then climbs to 2.8 uA at 24 us
.param ramp = 4u
vunit unit_current 0 pwl(0 0 4u 6u 18u 6u 19u 1.8u 24u 2.8u)
vgain gain_current 0 pwl(0 0 4u 20u)
