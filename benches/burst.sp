* function bench's 35 GHz burst on the core with its real loads, at fixed 1 ps steps
.include benches/port.inc

.param burst_start = 5n
.param rf_step = 1p
.include benches/rf_settings.inc
.include benches/burst.inc

vdd VDD 0 {vdd}
iref VDD IREF 10u

xbias VDD 0 vbn vbp vbl itrim bias
xcore VDD 0 RFIN IREF detp detn prep pren vbn vbl core
xgain VDD 0 prep pren voutp voutn vbn gain2
xtrim VDD 0 itrim half code0 code1 code2 code3 code4 code5 code6 code7 detp detn trimdac
cvoutp voutp 0 1p
cvoutn voutn 0 1p

.include benches/idle.inc

.csparam rf_step = {rf_step}
.csparam burst_start = {burst_start}
.csparam burst_end = {burst_end}
.csparam read_start = {burst_end - read_length}

.control
save v(detp) v(detn)
tran $&rf_step $&burst_end 0 $&rf_step

* rise over the quiet level before the burst
let detector = v(detp) - v(detn)
meas tran quiet avg detector from=0 to=$&burst_start
meas tran read avg detector from=$&read_start to=$&burst_end
if time[length(time) - 1] lt burst_end - rf_step
  let read = run_ended_before_the_burst_end
end
let rise_mv = (read - quiet) * 1e3
echo "burst_detector_mv = $&rise_mv"
.endc
.end
