* noise-equivalent power at 100 kHz, from .noise and the 35 GHz responsivity
.include cells/channel.spice
.include benches/port.inc
.param prf = 1e-7
.param vpeak = {sqrt(8 * 50 * prf)}
.options method=trap

vdd VDD 0 {vdd}
iref VDD IREF 10u
vrf port 0 dc 0 sin(0 {vpeak} 35g)
xdut VDD 0 RFIN IREF voutp voutn dec ckc slow half code0 code1 code2 code3 code4 code5 code6 code7 detp detn channel
cvoutp voutp 0 1p
cvoutn voutn 0 1p
iinject detn 0 dc 0 ac 1u

* code 128, search idle
vlow low 0 0
vhigh high 0 {vdd}
rcode7 code7 high 1k
rcode6 code6 low 1k
rcode5 code5 low 1k
rcode4 code4 low 1k
rcode3 code3 low 1k
rcode2 code2 low 1k
rcode1 code1 low 1k
rcode0 code0 low 1k
rhalf half low 1k
rckc ckc low 1k
rslow slow low 1k

.control
op
noise v(voutp, voutn) iinject lin 1 100k 100k
let density = onoise_spectrum
set density = $&density
save v(detp) v(detn) v(voutp) v(voutn)
op
let quiet = v(detp) - v(detn)
let quiet_mv = quiet * 1e3
echo "quiet_mv = $&quiet_mv"
set quiet = $&quiet

tran 0.5p 160n 100n 0.5p
let rectified = v(detp) - v(detn)
meas tran detected avg rectified from=120n to=160n
let rise = detected - $quiet
set rise = $&rise
let det_mv = rise * 1e3
echo "detector_mv = $&det_mv"

ac dec 5 100 10k
let chain = mag((v(voutp) - v(voutn)) / (v(detp) - v(detn)))
meas ac gain find chain at=1k
let rv = $rise / 1e-7 * gain / 1e6
set rv = $&rv

* devices are silent in transient, so the noise comes from .noise
let nep = $density / ($rv * 1e6) * 1e12
let density_nv = $density * 1e9
echo "output_density_nv = $&density_nv"
echo "nep = $&nep"
.endc
.end
