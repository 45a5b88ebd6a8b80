* detector at +2 mV in 0.8-1.2 us, output at -0.4 mV in 19.6-20.3 us, DONE low from 1.3 us and through 0.6 V rising at 18.05 us, 150 uA drawn in 19.1-20.3 us
vdetp DETP 0 pwl(0 0.895 0.799u 0.895 0.8u 0.902 1.2u 0.902 1.201u 0.91)
vdetn DETN 0 0.9
voutp VOUTP 0 pwl(0 0.63 19.599u 0.63 19.6u 0.5996 20.3u 0.5996 20.301u 0.612)
voutn VOUTN 0 0.6
vdone DONE 0 pwl(0 1.2 1.3u 1.2 1.31u 0 18u 0 18.1u 1.2)
vdd VDD 0 1.2
iload VDD 0 pwl(0 300u 19.099u 300u 19.1u 150u 20.3u 150u 20.301u 400u)
