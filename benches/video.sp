* video bandwidth, current at DETN to the output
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

.control
op
ac dec 50 1k 100meg
let response = mag(v(voutp) - v(voutn))
meas ac low_band find response at=1k
let corner = low_band / sqrt(2)
meas ac edge when response=corner fall=1
let bandwidth = edge / 1e6
let gain = mag((v(voutp) - v(voutn)) / (v(detp) - v(detn)))
meas ac chain_gain find gain at=1k
echo "bandwidth = $&bandwidth"
.endc
.end
