* constant-gm reference and trim dac start-up after a supply ramp from 0 V
.include cells/channel.spice
.include benches/port.inc

.param ramp = 10u
* the dc values set the operating point at the full supply, the transient starts from zero
vdd VDD 0 dc {vdd} pwl(0 0 {ramp} {vdd})
* the reference current follows the supply ramp, as from a bench supply
iref VDD IREF dc 10u pwl(0 0 {ramp} 10u)
* the ramp time as a node, for the control section
vramp ramp_time 0 {ramp}
rramp ramp_time 0 1meg
vrf port 0 0
xdut VDD 0 RFIN IREF voutp voutn dec ckc slow half code0 code1 code2 code3 code4 code5 code6 code7 detp detn channel
cvoutp voutp 0 1p
cvoutn voutn 0 1p

* code 128, search idle, inputs follow the supply
rcode7 code7 VDD 1k
rcode6 code6 0 1k
rcode5 code5 0 1k
rcode4 code4 0 1k
rcode3 code3 0 1k
rcode2 code2 0 1k
rcode1 code1 0 1k
rcode0 code0 0 1k
rhalf half 0 1k
rckc ckc 0 1k
rslow slow 0 1k
.options method=gear reltol=1e-4

.save v(ramp_time) @n.xdut.xbias.xm6.nsg13_hv_nmos[ids] @n.xdut.xgain.xmt.nsg13_hv_nmos[ids]
+ @n.xdut.xtrim.xc7.nsg13_hv_nmos[ids]
.control
* the currents are read from 15 to 20 us after the ramp ends, with steps of at most a
* five-hundredth of the ramp and 0.2 us; with 2 us steps a 1 ms ramp at slow_cold stopped at 0.6 ms
op
let ramp = v(ramp_time)
let settle_start = ramp + 15u
let stop = ramp + 20u
let largest = ramp / 500
if largest > 200n
  let largest = 200n
end
set settle_start = $&settle_start
set stop = $&stop
set largest = $&largest
tran 10n $stop 0 $largest uic
meas tran tail_unit avg @n.xdut.xbias.xm6.nsg13_hv_nmos[ids] from=$settle_start to=$stop
meas tran gain_tail avg @n.xdut.xgain.xmt.nsg13_hv_nmos[ids] from=$settle_start to=$stop
* the preamp tail is ten copies of the reference unit, about two IREF by design; the unit is
* read in the bias block, because the extracted core renumbers its devices
let bias_ratio = 10 * tail_unit / 20u
echo "bias_ratio = $&bias_ratio"

* trim readiness, bit 7's current 10 us after the ramp against the operating point at the
* full supply; 100 us transients ended within 1e-5 of that point at the three corners
let ready = v(ramp_time)[0] + 10u
set ready = $&ready
meas tran trim_now find @n.xdut.xtrim.xc7.nsg13_hv_nmos[ids] at=$ready
set trim_now = "$&trim_now"
op
let trim_ready = ( $trim_now ) / @n.xdut.xtrim.xc7.nsg13_hv_nmos[ids]
echo "trim_ready = $&trim_ready"
.endc
.end
