* operating point and headroom of every chain node
.include cells/channel.spice
.include benches/port.inc

vdd VDD 0 {vdd}
iref VDD IREF 10u
vrf port 0 0
xdut VDD 0 RFIN IREF voutp voutn dec ckc slow half code0 code1 code2 code3 code4 code5 code6 code7 detp detn channel
cvoutp voutp 0 1p
cvoutn voutn 0 1p
iinject detn 0 dc 0 ac 1u

.include benches/idle.inc

* thermal voltage at the run's temperature
bthermal thermal 0 v = 8.617e-5 * (temper + 273.15)
rthermal thermal 0 1meg

.control
op
let supply_volts = @vdd[dc]
let thermal = v(thermal)

* a weak-inversion pair or cascode is saturated above 4 kT/q
* a tail, bleed, mirror source or follower sink needs 0.15 V
* the collector-base junction stays 0.25 V below the emitter junction, so its injection is under 1e-4 of IC at -40 C
* the npn13G2 model is fitted down to 0.4 V of collector-emitter voltage
let iref_pin = supply_volts - 0.19 - v(iref)
let junction = (v(iref) - 0.1) - 0.25 - (v(xdut.xcore.bdum) - v(detp))
let collector_rf = v(detn) - v(xdut.xcore.erf) - 0.4
let collector_dummy = v(detp) - v(xdut.xcore.edum) - 0.4
let collector = collector_rf
if collector_dummy < collector_rf
  let collector = collector_dummy
end
let preamp_tail = v(xdut.xcore.cs) - 0.15
let trim_source = supply_volts - v(xdut.itrim) - 0.15
let preamp_pair = v(xdut.xcore.n1p) - v(xdut.xcore.cs) - 4 * thermal
let preamp_cascode = v(xdut.prep) - v(xdut.xcore.n1p) - 4 * thermal
let preamp_bleed = supply_volts - v(xdut.prep) - 0.15
let gain_tail = v(xdut.xgain.cs) - 0.15
let gain_pair = v(xdut.xgain.outp) - v(xdut.xgain.cs) - 4 * thermal
let follower_sink = v(voutp) - 0.15
let bias_mirror = v(xdut.xbias.x2) - v(xdut.xbias.src) - 4 * thermal
let bias_source = supply_volts - v(xdut.xbias.y4) - 0.15
let bias_cascode = v(xdut.xbias.y4) - v(xdut.xbias.g1c) - 4 * thermal
* a margin left unset by an error reads -1 V, so it cannot hide in the minimum
let margins = vector(14) * 0 - 1
let margins[0] = iref_pin
let margins[1] = junction
let margins[2] = preamp_tail
let margins[3] = preamp_pair
let margins[4] = preamp_cascode
let margins[5] = preamp_bleed
let margins[6] = gain_tail
let margins[7] = gain_pair
let margins[8] = follower_sink
let margins[9] = bias_mirror
let margins[10] = bias_source
let margins[11] = bias_cascode
let margins[12] = collector
let margins[13] = trim_source
let headroom = minimum(margins) * 1e3

let detp_v = v(detp)
let prep_v = v(xdut.prep)
let vout_v = v(voutp)
let supply = -i(vdd) * 1e6
echo "detp_v = $&detp_v"
echo "prep_v = $&prep_v"
echo "vout_v = $&vout_v"
echo "iref_pin_v = $&iref_pin"
echo "junction_v = $&junction"
echo "collector_v = $&collector"
echo "preamp_tail_v = $&preamp_tail"
echo "preamp_pair_v = $&preamp_pair"
echo "preamp_cascode_v = $&preamp_cascode"
echo "preamp_bleed_v = $&preamp_bleed"
echo "gain_tail_v = $&gain_tail"
echo "gain_pair_v = $&gain_pair"
echo "follower_sink_v = $&follower_sink"
echo "bias_mirror_v = $&bias_mirror"
echo "bias_source_v = $&bias_source"
echo "bias_cascode_v = $&bias_cascode"
echo "trim_source_v = $&trim_source"
echo "supply_ua = $&supply"
echo "headroom = $&headroom"

ac dec 5 100 10k
let gain = mag((v(voutp) - v(voutn)) / (v(detp) - v(detn)))
meas ac chain_gain find gain at=1k
.endc
.end
