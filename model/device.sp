* one npn13g2 of the rf group at its bias, under the 35 GHz junction swing of -40 dBm
.include header.spice
.param vbe = 0.6
.param collector_volts = COLLECTOR_VOLTS
.param swing = SWING
.param rf_drive = {atan(3.141592653589793 * 35g * 1p) / (3.141592653589793 * 1p)}
vc c 0 {collector_volts}
vb b 0 dc {vbe} sin({vbe} {swing} {rf_drive})
xq c b 0 0 npn13G2 Nx=1 selft=0

.control
let devices = DEVICES
let device_amps = DEVICE_AMPS
let thermal_volts = THERMAL_VOLTS
let swing = SWING

* base voltage for the group's collector current, by Newton steps on the exponential
let vbe = 0.6
let count = 0
while count lt 8
  alterparam vbe = $&vbe
  reset
  op
  let vbe = vbe + thermal_volts * ln(device_amps / -i(vc))
  let count = count + 1
end
alterparam vbe = $&vbe
reset
op
let bias_error = abs(-i(vc) / device_amps - 1)
echo "bias_error = $&bias_error"

* dc currents averaged over whole periods of the drive, because the base carries
* a capacitive current fifty times its dc value
tran 1p 5.1n 0 1p
let drive = @vb[sin][2]
let periods = floor(4n * drive)
let stop = 1n + periods / drive
let collector = -i(vc)
let base = -i(vb)
* the first point is the operating point
let collector_dc = collector[0]
let base_dc = base[0]
meas tran collector_rf avg collector from=1n to=$&stop
meas tran base_rf avg base from=1n to=$&stop
let collector_rise = collector_rf / collector_dc - 1
let group_base_fall = devices * (base_dc - base_rf) / swing^2
echo "collector_rise = $&collector_rise"
echo "group_base_fall = $&group_base_fall"
.endc
.end
