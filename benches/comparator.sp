comparator block bench

* common mode follows the chain output over the corners
.param cm = {0.44 + 0.7*(vdd - 1.2)}

* the first run ramps the input to find the trip point, the second runs trials around it
.param search = 1
.param center = 0
.param on_search = {search*vdd}
.param on_trial = {(1 - search)*vdd}
.param below = {(1 - search)*(center - 1m)/2}
.param above = {(1 - search)*(center + 1m)/2}
.param coarse = {(1 - search)*(center - 0.3)/2}
.param near = {(1 - search)*(center + 2m)/2}
.param stepped = {(1 - search)*(center + 42m)/2}
.param rest = {(1 - search)*center/2}
.param full = {(1 - search)*0.3}
.param ramp = {search*8m/2}

vdd vdd 0 {vdd}
vss vss 0 0

* input through the follower impedance
vcmp cmp 0 {cm}
vcmn cmn 0 {cm}
vrampp rampp cmp pwl(0 {-ramp} 2u {-ramp} 66u {ramp} 130u {-ramp})
vrampn rampn cmn pwl(0 {ramp} 2u {ramp} 66u {-ramp} 130u {ramp})
vtrialp sourcep rampp pwl(0 {below} 1u {below} 1.001u {above} 2u {above} 2.001u {below}
+ 3u {below} 3.001u {-full} 4u {-full} 4.001u {full} 5u {full} 5.001u {coarse}
+ 8u {coarse} 8.001u {near} 10u {near} 10.001u {stepped} 12u {stepped} 12.001u {rest} 14u {rest})
vtrialn sourcen rampn pwl(0 {-below} 1u {-below} 1.001u {-above} 2u {-above} 2.001u {-below}
+ 3u {-below} 3.001u {full} 4u {full} 4.001u {-full} 5u {-full} 5.001u {-coarse}
+ 8u {-coarse} 8.001u {-near} 10u {-near} 10.001u {-stepped} 12u {-stepped} 12.001u {-rest} 14u {-rest})
rsourcep sourcep inp 5k
rsourcen sourcen inn 5k
cloadp inp 0 1p
cloadn inn 0 1p

* trial clock, one decision a cycle while searching
vclocksearch clocksearch 0 pulse(0 {on_search} 0.5u 1n 1n 0.499u 1u)
vclocktrial clock clocksearch pwl(0 0 0.5u 0 0.501u {on_trial} 1u {on_trial} 1.001u 0
+ 1.5u 0 1.501u {on_trial} 2u {on_trial} 2.001u 0 2.5u 0 2.501u {on_trial} 3u {on_trial} 3.001u 0
+ 3.5u 0 3.501u {on_trial} 4u {on_trial} 4.001u 0 4.5u 0 4.501u {on_trial} 5u {on_trial} 5.001u 0
+ 5.5u 0 5.501u {on_trial} 6u {on_trial} 6.001u 0 6.5u 0 6.501u {on_trial} 7u {on_trial} 7.001u 0
+ 7.5u 0 7.501u {on_trial} 8u {on_trial} 8.001u 0 9.5u 0 9.501u {on_trial} 10u {on_trial} 10.001u 0
+ 11.5u 0 11.501u {on_trial} 12u {on_trial} 12.001u 0 14u 0)
rclock clock ckc 1k

* slow filter for the search and the fine trials
vslowsearch slowsearch 0 pwl(0 0 0.1u 0 0.101u {on_search})
vslowtrial slowsource slowsearch pwl(0 0 8u 0 8.001u {on_trial} 12u {on_trial} 12.001u 0 14u 0)
rslow slowsource slow 1k

xdut vdd vss inp inn ckc slow dec comparator
cdec dec 0 1p

.options method=gear reltol=1e-4

.control
save v(vdd) v(dec) v(ckc) v(xdut.fp) v(xdut.fn) i(vdd)

* trip points up and down the ramp, read at the filtered nodes to drop the filter lag
* The ramp moves 0.25 mV between decisions, which is the resolution of each trip point.
tran 10n 130u
let vdiff = v(xdut.fp) - v(xdut.fn)
meas tran supply find v(vdd) at=1u
let half = supply/2

meas tran flip_up when v(dec)=$&half rise=1 td=2u
let decide_up = 0.5u + floor((flip_up - 0.5u)/1u)*1u - 5n
let before_up = decide_up - 1u
meas tran above_up find vdiff at=$&decide_up
meas tran below_up find vdiff at=$&before_up

meas tran flip_down when v(dec)=$&half fall=1 td=66u
let decide_down = 0.5u + floor((flip_down - 0.5u)/1u)*1u - 5n
let before_down = decide_down - 1u
meas tran below_down find vdiff at=$&decide_down
meas tran above_down find vdiff at=$&before_down

let trip_up = (above_up + below_up)/2
let trip_down = (above_down + below_down)/2
let offset = (trip_up + trip_down)/2
let offset_mv = offset*1000
let hysteresis_mv = (trip_up - trip_down)*1000
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
set trip = $&offset

* trials at the trip point
alterparam center = $trip
alterparam search = 0
reset
tran 1n 14u
let vdiff = v(xdut.fp) - v(xdut.fn)
let offset = $trip
meas tran supply find v(vdd) at=1u
let half = supply/2
let high = 0.9*supply
let low = 0.1*supply
meas tran rise_time trig v(ckc) val=$&half rise=1 td=1.2u targ v(dec) val=$&high rise=1 td=1.2u
meas tran fall_time trig v(ckc) val=$&half rise=1 td=2.2u targ v(dec) val=$&low fall=1 td=2.2u
let decision_ns = 1e9*(rise_time + fall_time + abs(rise_time - fall_time))/2
echo "decision_ns = $&decision_ns"

meas tran held_high min v(dec) from=1.9u to=2.5u
meas tran held_low max v(dec) from=2.9u to=3.5u
let hold_ok = (held_high gt high) * (held_low lt low)
echo "hold_ok = $&hold_ok"

let error_up = abs(vdiff - 0.6)*(time gt 4.002u)*(time lt 4.495u)
let error_down = abs(vdiff - offset + 0.3)*(time gt 5.002u)*(time lt 5.495u)
meas tran settled_up when error_up=0.95m fall=last
meas tran settled_down when error_down=0.95m fall=last
let settle_up = settled_up - 4u
let settle_down = settled_down - 5u
let settle_fast_ns = 1e9*(settle_up + settle_down + abs(settle_up - settle_down))/2
echo "settle_fast_ns = $&settle_fast_ns"

* first fine trial after a coarse trial at -0.3 V, where the slow capacitor joins shorted
meas tran switched find vdiff at=9.49u
let first_fine_error_mv = 1000*(switched - offset - 2m)
echo "first_fine_error_mv = $&first_fine_error_mv"

meas tran base find vdiff at=9.99u
let target = base + 0.632*(offset + 42m - base)
meas tran tau when vdiff=$&target rise=1 td=10u
let tau_slow_us = 1e6*(tau - 10u)
echo "tau_slow_us = $&tau_slow_us"

meas tran idle avg i(vdd) from=13u to=14u
let idle_current_na = -1e9*idle
echo "idle_current_na = $&idle_current_na"
.endc

.end
