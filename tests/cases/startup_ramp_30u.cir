* ramp of 30 us; the unit current (as volts) rises to 6 uA, falls to 1.2 uA at 45 us, then climbs to 3.2 uA at 50 us
.param ramp = 30u
vunit unit_current 0 pwl(0 0 30u 6u 44u 6u 45u 1.2u 50u 3.2u)
vgain gain_current 0 pwl(0 0 30u 20u)
