* burst of the function bench at the including deck's burst_start
* 20 ns at -35 dBm gives ten sigmas of the window noise at slow_cold and fast_hot, and is short
* enough for 1 ps steps; the chain compresses the step at typical
.param prf = 3.162e-7
.param vpeak = {sqrt(8 * 50 * prf)}
.param burst_length = 20n
.param read_length = 10n

* a whole number of cycles, so the second source cancels the first
.param burst_end = {burst_start + floor(burst_length * rf_drive + 0.5) / rf_drive}
vburst port burst_mid sin(0 {vpeak} {rf_drive} {burst_start})
vcancel burst_mid 0 sin(0 {-vpeak} {rf_drive} {burst_end})
