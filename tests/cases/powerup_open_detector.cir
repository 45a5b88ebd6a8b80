* the power-up waveforms with DETN missing
vdetp DETP 0 pwl(0 0 10u 0.9 19.499u 0.9 19.5u 0.897 20.2u 0.897 20.201u 0.89)
voutp VOUTP 0 pwl(0 0 10u 0.62 38.499u 0.62 38.5u 0.60025 39.9u 0.60025 39.901u 0.605)
voutn VOUTN 0 pwl(0 0 10u 0.6)
vdone DONE 0 pwl(0 1.2 2u 1.2 2.01u 0 35.45u 0 35.55u 1.2)
