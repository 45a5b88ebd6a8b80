trimdac steps, mid-scale transition and current at the detector loads

* the steps are 150 uV on nodes near 0.9 V and the output resistance test moves a few pA,
* so the tolerances are far below the defaults
.options reltol=1e-6 vntol=1e-10 abstol=1e-15

* supply, ground return through a meter
vsupply vdd 0 {vdd}
vground vss 0 0

* trim reference from the bias block, set to its ptat value below
iitrim vdd itrim 320n

* detector loads and their common-mode resistor, the 10 uA collector current puts DETP and
* DETN where the core holds them
xrcm vdd top 0 rppd w=2u l=70u b=0
xrp top detp 0 rppd w=1u l=115u b=0
xrn top detn 0 rppd w=1u l=115u b=0
icollp detp 0 10u
icolln detn 0 10u
xcp detp 0 cap_cmim w=18.3u l=18.3u
xcn detn 0 cap_cmim w=18.3u l=18.3u
vmeterp detp detp_dac 0
vmetern detn detn_dac 0

* code and half inputs through the logic's output resistance
vcode0 c0 0 0
vcode1 c1 0 0
vcode2 c2 0 0
vcode3 c3 0 0
vcode4 c4 0 0
vcode5 c5 0 0
vcode6 c6 0 0
vcode7 c7 0 0
vhalf ch 0 0
rcode0 c0 code0 1k
rcode1 c1 code1 1k
rcode2 c2 code2 1k
rcode3 c3 code3 1k
rcode4 c4 code4 1k
rcode5 c5 code5 1k
rcode6 c6 code6 1k
rcode7 c7 code7 1k
rhalf ch half 1k

xdut vdd vss itrim half code0 code1 code2 code3 code4 code5 code6 code7 detp_dac detn_dac trimdac

.control
let itrim_value = 320e-9 * (273.15 + $temp) / 300.15
alter iitrim dc = $&itrim_value
op
let supply_level = v(vdd)
set supply = "$&supply_level"

* carries, single bits and both ends, half off
foreach code 0 1 2 3 4 7 8 15 16 31 32 63 64 127 128 254 255
  let rest = $code
  foreach bit 7 6 5 4 3 2 1 0
    let weight = 2^$bit
    let level = 0
    if rest >= weight
      let level = $supply
      let rest = rest - weight
    end
    alter vcode$bit dc = $&level
  end
  op
  let difference = (v(detp) - v(detn)) * 1e6
  set detector_$code = "$&difference"
  if $code = 0
    let sunk = abs(i(vmeterp) + i(vmetern)) * 1e9
    set sunk_zero = "$&sunk"
    let leak = abs(i(vmeterp)) * 1e12
    set leak_detp = "$&leak"
  end
  if $code = 128
    let total = abs(i(vground)) * 1e9
    set supply_current = "$&total"
    * 0.3 V for a bench current source; the bias block's xm7 needs 0.15 V, which the op
    * bench's trim_source margin holds in the whole channel
    let headroom = ($supply - 0.3 - v(itrim)) * 1e3
    set itrim_headroom = "$&headroom"
  end
end
let leak = abs(i(vmetern)) * 1e12
set leak_detn = "$&leak"

* half cell at code 255
alter vhalf dc = $supply
op
let difference = (v(detp) - v(detn)) * 1e6
set detector_half = "$&difference"

* output resistance at code 255, from 1 uA more collector current on DETP
* one sweep keeps both readings as full vectors, because a current kept in a string has only
* six digits, about 10 pA near 1 uA
alter vhalf dc = 0
dc icollp 10u 11u 1u
let rout = (v(detp)[1] - v(detp)[0]) / (i(vmeterp)[1] - i(vmeterp)[0]) * 1e-6

let step = ($detector_0 - $detector_255) / 255
* parentheses keep a negative value from reading as a subtraction
compose lower values ( $detector_0 ) ( $detector_1 ) ( $detector_3 ) ( $detector_7 ) ( $detector_15 ) ( $detector_31 ) ( $detector_63 ) ( $detector_127 )
compose upper values ( $detector_1 ) ( $detector_2 ) ( $detector_4 ) ( $detector_8 ) ( $detector_16 ) ( $detector_32 ) ( $detector_64 ) ( $detector_128 )
let carry = abs((lower - upper) / step - 1)
let dnl = vecmax(carry)
let midscale = ($detector_127 - $detector_128) / step - 1
let range = ($detector_0 - $detector_255) * 1e-3
let half = ($detector_half - $detector_255) / step
let unit = $sunk_zero / 255
let leakage = $leak_detp
if $leak_detn > leakage
  let leakage = $leak_detn
end

echo "step_uv = $&step"
echo "midscale_error_steps = $&midscale"
echo "dnl_max_steps = $&dnl"
echo "range_mv = $&range"
echo "half_steps = $&half"
echo "supply_na = $supply_current"
echo "unit_na = $&unit"
echo "itrim_headroom_mv = $itrim_headroom"
echo "leakage_pa = $&leakage"
echo "rout_mohm = $&rout"
.endc

.end
