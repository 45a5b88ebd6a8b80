* whole channel: calibrate, hold, detect a 35 GHz burst of 20 ns at -35 dBm
.include cells/channel.spice
.include benches/port.inc
.include benches/whole.inc
xdut VDD 0 RFIN IREF VOUTP VOUTN DEC CKC SLOW HALF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 DETP DETN channel
.param burst_start = 20.2u
.param rf_step = 1p
.include benches/rf_settings.inc
.include benches/burst.inc

* step pacing while the burst is on
* the truncation-error control alone let the steps grow to 3.6 ps on average, far off the step
* that the drive is set for, and the rise read 76 % low; three capacitors driven 60 degrees apart
* hold the steps near rf_step at this truncation tolerance, and the control section checks the
* mean step
.param pace_frequency = {0.134 / rf_step}
.param pace_length = {floor(burst_length * pace_frequency + 0.5) / pace_frequency}
vpace1 pace1 pace1_end sin(0 1 {pace_frequency} {burst_start})
vpace1_end pace1_end 0 sin(0 -1 {pace_frequency} {burst_start + pace_length})
vpace2 pace2 pace2_end sin(0 1 {pace_frequency} {burst_start + 1 / (6 * pace_frequency)})
vpace2_end pace2_end 0 sin(0 -1 {pace_frequency} {burst_start + 1 / (6 * pace_frequency) + pace_length})
vpace3 pace3 pace3_end sin(0 1 {pace_frequency} {burst_start + 1 / (3 * pace_frequency)})
vpace3_end pace3_end 0 sin(0 -1 {pace_frequency} {burst_start + 1 / (3 * pace_frequency) + pace_length})
cpace1 pace1 0 1f
cpace2 pace2 0 1f
cpace3 pace3 0 1f

* two corners 1 ps apart at the burst's start, because a sine's delay sets no breakpoint, and
* steps of a nanosecond would pass over the burst unseen
vmark mark 0 pwl(0 0 {burst_start} 0 {burst_start + 1p} 0)
rmark mark 0 1meg

* burst power as a node voltage, for the control section
vpower power 0 {prf}
rpower power 0 1meg

.csparam rf_step = {rf_step}
.csparam truncation = {rf_truncation}
.csparam burst_start = {burst_start}
.csparam burst_end = {burst_end}
.csparam read_length = {read_length}
.csparam read_end = {burst_end + 40n}

.control
* ngspice takes xtrtol in place of trtol beside the search logic's event-driven nodes, so the
* trtol of benches/rf_settings.inc is set here
set xtrtol = $&truncation

* noise sizing, an estimate, taken at the detector where the chain is linear
op
noise v(DETP, DETN) iinject lin 1 100k 100k
let density = inoise_spectrum
let sigma = density / sqrt(2) * sqrt(1 / (2 * 40n))
set sigma = $&sigma

alterparam noise_sigma = $sigma
reset
save v(power) v(VOUTP) v(VOUTN) v(DETP) v(DETN) v(DONE) v(DEC) v(CKC) v(CODE0) v(CODE1) v(CODE2) v(CODE3) v(CODE4) v(CODE5) v(CODE6) v(CODE7)
tran 2n $&read_end 0 10n
let supply_volts = @vdd[dc]
let output = v(VOUTP) - v(VOUTN)
meas tran done_at when v(DONE)=0.6 rise=1
meas tran ckc_hold max v(CKC) from=19.1u to=$&read_end
let calibration_us = (done_at - 1.25u) * 1e6
echo "calibration_us = $&calibration_us"

* mean step in the burst, near the step that the drive is set for
* against fixed 1 ps steps, means of 1.0 ps read the detector rise within 1 % at every corner,
* and means of 0.85 ps read it 4 % high at slow_cold and 3 % low at fast_hot; the band is wide
* because the paced steps have more than one settled mean (1.0 and 1.15 ps were seen); its ends
* put the drive 0.14 % low and 0.18 % high, which scales the 0.85 ps errors to about 7 %, an
* estimate
let inside = (time ge burst_start) * (time lt burst_end)
let burst_step = (burst_end - burst_start) / (mean(inside) * length(time))
if burst_step lt 0.8 * rf_step or burst_step gt 1.2 * rf_step
  let burst_step = step_off_the_drive_setting
end
let burst_step_ps = burst_step * 1e12
echo "burst_time_step_ps = $&burst_step_ps"

* held output and the injected output noise in a 40 ns window, from 25 windows of the hold
let hold_start = burst_start - 1u
meas tran held avg output from=$&hold_start to=$&burst_start
let held_mv = held * 1e3
let windows = vector(25)
let index = 0
while index lt 25
  let start = hold_start + index * 40n
  let stop = start + 40n
  set start = $&start
  set stop = $&stop
  meas tran part avg output from=$start to=$stop
  let windows[index] = part
  let index = index + 1
end
let spread = sqrt(mean((windows - mean(windows))^2) * 25 / 24)

* burst step, read in the 40 ns after the burst ends, around the peak of the chain's response
meas tran peak avg output from=$&burst_end to=$&read_end
if time[length(time) - 1] lt read_end - 0.1n
  let peak = run_ended_before_the_read_window
end
let step = peak - held
let burst = step / v(power)[0] / 1e6
let burst_snr = step / spread

* detector rise in the last 10 ns of the burst over the 10 ns before it
* the injected noise moved this difference by 0.06 to 0.07 mV sigma over pairs of such windows
* in the hold at typical and slow_cold, 1 to 2 % of the rise, and by 0.12 mV with a held window
* of 100 ns
let detector = v(DETP) - v(DETN)
let detector_start = burst_start - 10n
let detector_read = burst_end - read_length
meas tran detector_held avg detector from=$&detector_start to=$&burst_start
meas tran detector_burst avg detector from=$&detector_read to=$&burst_end
let detector_mv = (detector_burst - detector_held) * 1e3
let noise_mv = spread * 1e3
let step_mv = step * 1e3
echo "held_mv = $&held_mv"
echo "window_noise_mv = $&noise_mv"
echo "burst_step_mv = $&step_mv"
echo "burst_snr = $&burst_snr"
echo "burst_rv = $&burst"
echo "burst_detector_mv = $&detector_mv"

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
  meas tran level find v(CODE$index) at=20.1u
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
if burst_snr lt 10
  let works = 0
end
echo "works = $&works"
.endc
.end
