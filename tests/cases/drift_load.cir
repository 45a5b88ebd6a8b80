* VOUTP - VOUTN is 1 uA per code step, read from the trim inputs, into 1 kohm with tc1 = 1e-3, so it moves by 1e-3 per C from 27 C
.param vdd = 1.2
* altered by the held-code runs
.param noise_sigma = 0
vhalf HALF 0 0
bload 0 VOUTP i = 1u * (v(trim0) + 2 * v(trim1) + 4 * v(trim2) + 8 * v(trim3) + 16 * v(trim4) + 32 * v(trim5) + 64 * v(trim6) + 128 * v(trim7)) / {vdd}
rload VOUTP VOUTN 1k tc1=1e-3
voutn VOUTN 0 0.6
