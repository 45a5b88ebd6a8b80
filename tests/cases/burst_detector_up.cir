* DETP at 5 mV, 1 mV in the 10 ns before the burst, 4 mV in its first 40 ns, 9 mV in its last 10 ns, then 20 mV
vdetp DETP 0 pwl(0 5m 20.19u 5m 20.190001u 1m 20.2u 1m 20.200001u 4m 20.24u 4m 20.240001u 9m 20.25u 9m 20.250001u 20m 20.3u 20m)
vdetn DETN 0 0
