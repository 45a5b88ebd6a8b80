* settled rectified voltage at DETP - DETN in a 35 GHz transient, as $rise
* the including deck saves v(detp) and v(detn)
.control
op
let quiet = v(detp) - v(detn)
set quiet = $&quiet
let rf_step = v(step_time)
set rf_step = $&rf_step

* windows from 12 ns of 6 ns each
set rf_start = 12e-9
set rf_window = 6e-9

* three equal windows after rf_start
let edge1 = $rf_start + $rf_window
let edge2 = $rf_start + 2 * $rf_window
let edge3 = $rf_start + 3 * $rf_window
set edge1 = $&edge1
set edge2 = $&edge2
set edge3 = $&edge3
* the step is fixed at the one that benches/rf.inc sets its drive frequency for
tran $rf_step $edge3 $rf_start $rf_step
let rectified = v(detp) - v(detn)

* fixed step
* a step cut by the truncation-error control would leave the drive off 35 GHz, so more points
* than the fixed step gives void the run
let expected_points = ($edge3 - $rf_start) / $rf_step + 1
let points = length(time)
if points gt 1.001 * expected_points + 2
  let settled = step_not_fixed
end

* settled value
* the detector node settles with a 45 ns pole, so the value is extrapolated from three
* equal windows as for a single pole, and a ratio outside 0 to 0.9 voids the run
meas tran first avg rectified from=$rf_start to=$edge1
meas tran second avg rectified from=$edge1 to=$edge2
meas tran third avg rectified from=$edge2 to=$edge3
let ratio = (third - second) / (second - first)
if ratio le 0 or ratio ge 0.9
  let settled = not_settled
end
let settled = third + (third - second) * ratio / (1 - ratio)

let rise = settled - $quiet
set rise = $&rise
let det_mv = rise * 1e3
echo "detector_mv = $&det_mv"
echo "settling_ratio = $&ratio"
.endc
