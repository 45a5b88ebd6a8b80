* start-up offset calibration with rf idle
.include cells/channel.spice
.include benches/port.inc
.include benches/whole.inc
xdut VDD 0 RFIN IREF VOUTP VOUTN DEC CKC SLOW HALF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 DETP DETN channel
vrf port 0 0
* reltol 1e-3: the twenty typical calibration samples held the same codes, and offsets
* within 0.3 uV of those at 1e-4, in a fifth fewer steps
.options method=gear reltol=1e-3

.control
* noise sizing, an estimate
* the logic model's outputs are low in the operating point, which puts the chain
* in clipping, so the chain noise is taken at the detector, where it is linear
op
* the ladder sinks 3.5 ITRIM as 256 units
let unit = abs(@n.xdut.xbias.xm7.nsg13_lv_pmos[ids]) * 3.5 / 256
set unit = $&unit
noise v(DETP, DETN) iinject lin 1 100k 100k
let density = inoise_spectrum
let sigma = density / sqrt(2) * sqrt(1 / (2 * 40n))
set sigma = $&sigma
let zdet = onoise_spectrum / inoise_spectrum
let step = 2 * $unit * zdet
* noise bandwidths of the chain (3.2 MHz pole) and of the slow comparator filter (0.7 us)
let fast = onoise_spectrum * sqrt(1.57 * 3.2e6) / step
let slow = onoise_spectrum * sqrt(1 / (4 * 0.7u)) / step
let step_uv = step * 1e6
let unit_na = $unit * 1e9
let density_pa = density * 1e12
echo "unit_na = $&unit_na"
echo "step_uv = $&step_uv"
echo "noise_density_pa = $&density_pa"
echo "decision_noise_fast_steps = $&fast"
echo "decision_noise_slow_steps = $&slow"

alterparam noise_sigma = $sigma
* the held offset is read without the injected noise, which stops once DONE has risen
alterparam noise_stop = 19.2u
reset
save v(VOUTP) v(VOUTN) v(DETP) v(DETN) v(DONE) v(CODE0) v(CODE1) v(CODE2) v(CODE3) v(CODE4) v(CODE5) v(CODE6) v(CODE7) i(vdd)
tran 2n 20.4u 0 10n
let detector = v(DETP) - v(DETN)
let output = v(VOUTP) - v(VOUTN)
meas tran before avg detector from=0.8u to=1.2u
meas tran after avg output from=19.6u to=20.3u
meas tran done_at when v(DONE)=0.6 rise=1
meas tran supply_mean avg i(vdd) from=19.1u to=20.3u
let offset_before = before * 1e3
let offset_after = after * 1e3
let duration = (done_at - 1.25u) * 1e6
let supply = -supply_mean * 1e6
let code = 0
let weight = 1
foreach index 0 1 2 3 4 5 6 7
  meas tran level find v(CODE$index) at=20.3u
  if level gt 0.6
    let code = code + weight
  end
  let weight = weight * 2
end
echo "offset_before = $&offset_before"
echo "offset_after = $&offset_after"
echo "time = $&duration"
echo "supply = $&supply"
echo "code = $&code"
.endc
.end
