* a ramp, whose steps follow the maximum step alone
vramp ramp 0 pwl(0 0 40n 1)
rramp ramp 0 1k
