* 25 windows of +1 and -1 mV from 19.2 us, then -50 mV in the read window from 20.25 us
vsquare square 0 pulse(-1m 1m 19.2u 1p 1p 39.998n 80n 13)
vburst VOUTP square pwl(0 0 20.25u 0 20.250001u -49m 20.3u -49m)
vminus VOUTN 0 0
vpower power 0 1e-7
