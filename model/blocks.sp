* block runs of the whole channel for the model, at one corner
.include header.spice
.include netlist.spice
.include ROOT/cells/channel.spice
.include ROOT/benches/port.inc

vdd VDD 0 {vdd}
iref VDD IREF 10u
vrf port 0 dc 0 ac 1
xdut VDD 0 RFIN IREF voutp voutn dec ckc slow half code0 code1 code2 code3 code4 code5 code6 code7 detp detn channel
cvoutp voutp 0 1p
cvoutn voutn 0 1p
iinject detn 0 dc 0 ac 0

* code and half from bench sources through the logic's output resistance
vcode7 c7 0 {vdd}
vcode6 c6 0 0
vcode5 c5 0 0
vcode4 c4 0 0
vcode3 c3 0 0
vcode2 c2 0 0
vcode1 c1 0 0
vcode0 c0 0 0
rcode7 c7 code7 1k
rcode6 c6 code6 1k
rcode5 c5 code5 1k
rcode4 c4 code4 1k
rcode3 c3 code3 1k
rcode2 c2 code2 1k
rcode1 c1 code1 1k
rcode0 c0 code0 1k
rhalf half 0 1k
rckc ckc 0 1k
rslow slow 0 1k

.control
op
let supply = v(VDD)
set supply = $&supply

* rf group of the detector
let collector = 0
let emitter = 0
let transconductance = 0
RFGROUP
let emitter_ohms = v(xdut.xcore.erf) / emitter
let thermal_volts = collector / transconductance
echo "collector_amps = $&collector"
echo "emitter_ohms = $&emitter_ohms"
echo "thermal_volts = $&thermal_volts"

* trim steps at mid-scale and at the carries of bits 6 and 7
foreach code 127 128 63 64 191 192
  let rest = $code
  foreach bit 7 6 5 4 3 2 1 0
    let weight = 2^$bit
    let bitlevel = 0
    if rest >= weight
      let bitlevel = $supply
      let rest = rest - weight
    end
    alter vcode$bit dc = $&bitlevel
  end
  op
  let difference = v(detp) - v(detn)
  set trim_$code = "$&difference"
end
* parentheses keep a negative value from reading as a subtraction
let step = ( $trim_127 ) - ( $trim_128 )
let carry6 = (( $trim_63 ) - ( $trim_64 )) / step - 1
let carry7 = (( $trim_191 ) - ( $trim_192 )) / step - 1
let dnl = abs(carry6)
if abs(carry7) > dnl
  let dnl = abs(carry7)
end
echo "trim_step = $&step"
echo "trim_dnl = $&dnl"
foreach bit 6 5 4 3 2 1 0
  alter vcode$bit dc = 0
end
alter vcode7 dc = $supply
op

* input network at the rf frequency and around it
ac lin 1 35g 35g
let input_admittance = (i(lmatch) - i(lshunt)) / v(RFIN)
let junction_gain = (v(xdut.xcore.brf) - v(xdut.xcore.erf)) / v(RFIN)
let admittance_real = real(input_admittance)
let admittance_imag = imag(input_admittance)
let junction_real = real(junction_gain)
let junction_imag = imag(junction_gain)
echo "admittance_real = $&admittance_real"
echo "admittance_imag = $&admittance_imag"
echo "junction_real = $&junction_real"
echo "junction_imag = $&junction_imag"
* the skirts of the match carry several % of the noise bandwidth, so the sweep runs from near
* DC to four times the rf frequency
ac lin 1121 0.5g 140.5g
let admittance_real = real((i(lmatch) - i(lshunt)) / v(RFIN))
let admittance_imag = imag((i(lmatch) - i(lshunt)) / v(RFIN))
let junction_real = real((v(xdut.xcore.brf) - v(xdut.xcore.erf)) / v(RFIN))
let junction_imag = imag((v(xdut.xcore.brf) - v(xdut.xcore.erf)) / v(RFIN))
wrdata sweep.txt admittance_real admittance_imag junction_real junction_imag

* load and chain at 1 kHz, from a current drawn at DETN
alter @vrf[acmag] = 0
alter @iinject[acmag] = 1
ac lin 1 1k 1k
let load_ohms = real(v(detp) - v(detn))
let chain_gain = mag((v(voutp) - v(voutn)) / (v(detp) - v(detn)))
echo "load_ohms = $&load_ohms"
echo "chain_gain = $&chain_gain"

* output noise at 100 kHz and at the switching frequency, and the detector's noise through the
* 0.7 us comparator filter
noise v(voutp, voutn) iinject lin 1 100k 100k
let output_noise = onoise_spectrum
echo "output_noise = $&output_noise"
noise v(voutp, voutn) iinject lin 1 SWITCHING SWITCHING
let switching_noise = onoise_spectrum
echo "switching_noise = $&switching_noise"
noise v(detp, detn) iinject lin 1 100k 100k
let decision_noise = onoise_spectrum * sqrt(1 / (4 * 0.7u))
echo "decision_noise = $&decision_noise"
.endc
.end
