* detp at 1 mV before the burst at 5 ns, 4 mV in its first 10 ns, 9 mV in its last 10 ns, then 20 mV
vdetp detp 0 pwl(0 1m 5n 1m 5.001n 4m 15n 4m 15.001n 9m 25n 9m 25.001n 20m 40n 20m)
vdetn detn 0 0
