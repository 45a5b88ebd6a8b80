* the search waveforms with DONE low from 1.3 us to the end
vdetp DETP 0 pwl(0 0.895 0.799u 0.895 0.8u 0.902 1.2u 0.902 1.201u 0.91)
vdetn DETN 0 0.9
voutp VOUTP 0 pwl(0 0.63 19.599u 0.63 19.6u 0.5996 20.3u 0.5996 20.301u 0.612)
voutn VOUTN 0 0.6
vdone DONE 0 pwl(0 1.2 1.3u 1.2 1.31u 0)
vdd VDD 0 1.2
iload VDD 0 pwl(0 300u 19.099u 300u 19.1u 150u 20.3u 150u 20.301u 400u)
