* video bandwidth, current at DETN to the output
.include cells/channel.spice
.include benches/port.inc

vdd VDD 0 {vdd}
iref VDD IREF 10u
vrf port 0 0
xdut VDD 0 RFIN IREF voutp voutn dec ckc slow half code0 code1 code2 code3 code4 code5 code6 code7 detp detn channel
* the comparator's nor latch is bistable with the strongarm in reset, which stalled the
* operating point at slow_cold, so it starts from a held low decision
.nodeset v(xdut.xcomp.q)=0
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
