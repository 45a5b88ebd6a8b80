* whole channel: calibrate, hold, detect a 35 GHz burst at -50 dBm
.include cells/channel.spice
.include benches/port.inc
.include benches/whole.inc
.param prf = 1e-8
.param vpeak = {sqrt(8 * 50 * prf)}
* gear at reltol 1e-3 takes the 35 GHz burst in half the steps of trapezoidal integration
* at 1e-4, and the burst is only held to a floor ten times below the responsivity
.options method=gear reltol=1e-3

* burst from 19.5 to 19.6 us, a whole number of periods so the second source cancels the first
vburst port burst_mid sin(0 {vpeak} 35g 19.5u)
vcancel burst_mid 0 sin(0 {-vpeak} 35g 19.6u)

.control
* noise sizing, an estimate, taken at the detector where the chain is linear
op
noise v(DETP, DETN) iinject lin 1 100k 100k
let density = inoise_spectrum
let sigma = density / sqrt(2) * sqrt(1 / (2 * 20n))
set sigma = $&sigma
echo "noise_density_pa = $&density"

alterparam noise_sigma = $sigma
reset
save v(VOUTP) v(VOUTN) v(DONE) v(DEC) v(CKC) v(CODE0) v(CODE1) v(CODE2) v(CODE3) v(CODE4) v(CODE5) v(CODE6) v(CODE7)
tran 2n 19.7u 0 10n
let supply_volts = @vdd[dc]
let output = v(VOUTP) - v(VOUTN)
meas tran done_at when v(DONE)=0.6 rise=1
meas tran held avg output from=19.1u to=19.45u
meas tran peak avg output from=19.58u to=19.6u
meas tran ckc_hold max v(CKC) from=19.1u to=19.7u
let calibration_us = (done_at - 1.25u) * 1e6
let held_mv = held * 1e3
let burst = (peak - held) / 1e-8 / 1e6
echo "calibration_us = $&calibration_us"
echo "held_mv = $&held_mv"
echo "burst_mv_per_nw = $&burst"

* decision valid 100 ns before each sampling edge of the search
let bad_edges = 0
let low = 0.1 * supply_volts
let high = 0.9 * supply_volts
let edge = 3
let last = floor(done_at * 1e6)
while edge le last
  let early_time = edge * 1e-6 - 100n
  let late_time = edge * 1e-6 - 1n
  set early_time = $&early_time
  set late_time = $&late_time
  meas tran dec_early find v(DEC) at=$early_time
  meas tran dec_late find v(DEC) at=$late_time
  if (dec_early gt low and dec_early lt high) or (dec_late gt low and dec_late lt high)
    let bad_edges = bad_edges + 1
  end
  if abs(dec_early - dec_late) gt 0.5 * supply_volts
    let bad_edges = bad_edges + 1
  end
  let edge = edge + 1
end
echo "dec_bad_edges = $&bad_edges"

let code = 0
let weight = 1
foreach index 0 1 2 3 4 5 6 7
  meas tran level find v(CODE$index) at=19.4u
  if level gt 0.5 * supply_volts
    let code = code + weight
  end
  let weight = weight * 2
end
echo "code = $&code"

let works = 1
if calibration_us gt 20
  let works = 0
end
if abs(held_mv) gt 40
  let works = 0
end
if bad_edges gt 0
  let works = 0
end
if ckc_hold gt 0.1 * supply_volts
  let works = 0
end
if burst lt 0.3
  let works = 0
end
echo "works = $&works"
.endc
.end
