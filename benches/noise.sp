* noise-equivalent power at 100 kHz, from .noise and the 35 GHz responsivity
* shorter windows than the responsivity bench, because the responsivity only scales a noise
* figure with a wide margin here; they read the settled value about 6 % low at typical, which
* raises the nep by as much
.control
set rf_start = 20e-9
set rf_window = 8e-9
.endc
.include benches/rf.inc
.control
save all
noise v(voutp, voutn) iinject lin 1 100k 100k
let density = onoise_spectrum
let density_nv = density * 1e9
let nep = density / ($rv * 1e6) * 1e12
echo "output_density_nv = $&density_nv"
echo "nep = $&nep"
.endc
.end
