* calibration from the supply ramp with the minimum reset time
.include cells/channel.spice
.include benches/port.inc
.options method=gear reltol=1e-4

* supply and reference ramp in 10 us, reset released 10 us after both are valid
vdd VDD 0 pwl(0 0 10u {vdd})
iref VDD IREF pwl(0 0 10u 10u)
vrf port 0 0
xdut VDD 0 RFIN IREF VOUTP VOUTN DEC CKC SLOW HALF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 DETP DETN channel
cvoutp VOUTP 0 1p
cvoutn VOUTN 0 1p

* the clock source follows the supply ramp
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n 499n 1u)
rclock clock_source CLK 1k
vreset reset_source 0 pwl(0 0 20.25u 0 20.251u {vdd})
rreset reset_source RST_N 1k
.include benches/sar_cosim.inc

.control
save v(VOUTP) v(VOUTN) v(DONE) v(DETP) v(DETN)
tran 10n 40u 0 20n
let detector = v(DETP) - v(DETN)
let output = v(VOUTP) - v(VOUTN)
meas tran before avg detector from=19.5u to=20.2u
meas tran done_at when v(DONE)=0.6 rise=1
meas tran after avg output from=38.5u to=39.9u
let powerup_before = before * 1e3
let powerup_after = after * 1e3
let powerup_time = (done_at - 20.25u) * 1e6
echo "powerup_before = $&powerup_before"
echo "powerup_after = $&powerup_after"
echo "powerup_time = $&powerup_time"
.endc
.end
