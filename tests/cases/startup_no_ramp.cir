* unit current as in startup_ramp_4u.cir with no ramp parameter
vunit unit_current 0 pwl(0 0 4u 6u 18u 6u 19u 1.8u 24u 2.8u)
vgain gain_current 0 pwl(0 0 4u 20u)
