* 35 GHz transient of the core with its real loads, then the chain's gain from .ac
* the blocks up to the chain's output, with the search idle at code 128; the comparator lies
* beyond what 35 GHz reaches and is left out
.include benches/port.inc
.param prf = 1e-7
.param vpeak = {sqrt(8 * 50 * prf)}

.param rf_step = 2p
.include benches/rf_settings.inc

vdd VDD 0 {vdd}
iref VDD IREF 10u
vrf port 0 dc 0 sin(0 {vpeak} {rf_drive})
* the step as a node, for the control section
vstep step_time 0 {rf_step}
rstep step_time 0 1meg
xbias VDD 0 vbn vbp vbl itrim bias
xcore VDD 0 RFIN IREF detp detn prep pren vbn vbl core
xgain VDD 0 prep pren voutp voutn vbn gain2
xtrim VDD 0 itrim half code0 code1 code2 code3 code4 code5 code6 code7 detp detn trimdac
cvoutp voutp 0 1p
cvoutn voutn 0 1p
iinject detn 0 dc 0 ac 1u

.include benches/idle.inc

.control
save v(detp) v(detn) v(voutp) v(voutn) v(step_time)
.endc
.include benches/rectified.inc

.control
ac dec 5 100 10k
let chain = mag((v(voutp) - v(voutn)) / (v(detp) - v(detn)))
meas ac gain find chain at=1k
let rv = $rise / 1e-7 * gain / 1e6
set rv = $&rv
.endc
