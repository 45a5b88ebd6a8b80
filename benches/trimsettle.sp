trim dac settling and range in the whole channel
.include cells/channel.spice
.include benches/port.inc

.options method=gear reltol=1e-5

vdd VDD 0 {vdd}
iref VDD IREF 10u
vrf port 0 0
xdut VDD 0 RFIN IREF voutp voutn dec ckc slow half code0 code1 code2 code3 code4 code5 code6 code7 detp detn channel
cvoutp voutp 0 1p
cvoutn voutn 0 1p

* search idle, half off
vlow low 0 0
rhalf half low 1k
rckc ckc low 1k
rslow slow low 1k

* code steps 128 > 64 > 96 > 127 > 128 > 127 at 0.2, 1.2, 2.2, 3.2 and 4.2 us with 100 ps edges
* vstatic is zero in the transient and sets the other codes in the operating points
.param e = 100p
vstep7 s7 0 pwl(0 {vdd} 0.2u {vdd} {0.2u+e} 0 3.2u 0 {3.2u+e} {vdd} 4.2u {vdd} {4.2u+e} 0)
vstep6 s6 0 pwl(0 0 0.2u 0 {0.2u+e} {vdd} 3.2u {vdd} {3.2u+e} 0 4.2u 0 {4.2u+e} {vdd})
vstep5 s5 0 pwl(0 0 1.2u 0 {1.2u+e} {vdd} 3.2u {vdd} {3.2u+e} 0 4.2u 0 {4.2u+e} {vdd})
vstep4 s4 0 pwl(0 0 2.2u 0 {2.2u+e} {vdd} 3.2u {vdd} {3.2u+e} 0 4.2u 0 {4.2u+e} {vdd})
vstep3 s3 0 pwl(0 0 2.2u 0 {2.2u+e} {vdd} 3.2u {vdd} {3.2u+e} 0 4.2u 0 {4.2u+e} {vdd})
vstep2 s2 0 pwl(0 0 2.2u 0 {2.2u+e} {vdd} 3.2u {vdd} {3.2u+e} 0 4.2u 0 {4.2u+e} {vdd})
vstep1 s1 0 pwl(0 0 2.2u 0 {2.2u+e} {vdd} 3.2u {vdd} {3.2u+e} 0 4.2u 0 {4.2u+e} {vdd})
vstep0 s0 0 pwl(0 0 2.2u 0 {2.2u+e} {vdd} 3.2u {vdd} {3.2u+e} 0 4.2u 0 {4.2u+e} {vdd})
vstatic7 c7 s7 0
vstatic6 c6 s6 0
vstatic5 c5 s5 0
vstatic4 c4 s4 0
vstatic3 c3 s3 0
vstatic2 c2 s2 0
vstatic1 c1 s1 0
vstatic0 c0 s0 0
rcode7 c7 code7 1k
rcode6 c6 code6 1k
rcode5 c5 code5 1k
rcode4 c4 code4 1k
rcode3 c3 code3 1k
rcode2 c2 code2 1k
rcode1 c1 code1 1k
rcode0 c0 code0 1k

.control
op
let supply_level = v(vdd)
set supply = "$&supply_level"

* settled detector difference at each code, from operating points
foreach code 0 64 96 127 128 255
  let rest = $code
  foreach bit 7 6 5 4 3 2 1 0
    let weight = 2^$bit
    let level = 0
    if rest >= weight
      let level = $supply
      let rest = rest - weight
    end
    * the step sources sit at code 128 in the operating point
    if $bit = 7
      let level = level - $supply
    end
    alter vstatic$bit dc = $&level
  end
  op
  let difference = v(detp) - v(detn)
  set settled_$code = "$&difference"
end
foreach bit 7 6 5 4 3 2 1 0
  alter vstatic$bit dc = 0
end

* error 0.5 us after each change, in steps
save detp detn
tran 1n 4.7u 0 5n
let difference = v(detp) - v(detn)
meas tran after_64 find difference at=0.7u
meas tran after_96 find difference at=1.7u
meas tran after_128 find difference at=3.7u
meas tran after_127 find difference at=4.7u

* parentheses keep a negative value from reading as a subtraction
let step = (( $settled_0 ) - ( $settled_255 )) / 255
let upper = ( $settled_0 ) - ( $settled_128 )
let lower = ( $settled_128 ) - ( $settled_255 )
let half_range = upper
if lower < upper
  let half_range = lower
end
let error_64 = (after_64 - ( $settled_64 )) / step
let error_96 = (after_96 - ( $settled_96 )) / step
let error_128 = (after_128 - ( $settled_128 )) / step
let error_127 = (after_127 - ( $settled_127 )) / step
let settling = abs(error_64)
if abs(error_96) > settling
  let settling = abs(error_96)
end
if abs(error_128) > settling
  let settling = abs(error_128)
end
if abs(error_127) > settling
  let settling = abs(error_127)
end
let step_uv = step * 1e6
let range_mv = half_range * 1e3

echo "step_uv = $&step_uv"
echo "range_mv = $&range_mv"
echo "error_128_64_steps = $&error_64"
echo "error_64_96_steps = $&error_96"
echo "error_127_128_steps = $&error_128"
echo "error_128_127_steps = $&error_127"
echo "settling_steps = $&settling"
.endc
.end
