MASTIC core trim step
* ------------------------------------------------------------------------------
* core_step.sp   trim step of the comparator core by DC sweeps
* ------------------------------------------------------------------------------

* Bin MOSFETs by finger width, as the HSPICE mode of sign-off already does. Plain
* ngspice otherwise bins a multi-finger device by its total width, and DAC bits
* of 8 units or more then carry 21 % more than the unit.
.options savecurrents=0

.include spice/mastic_bias.spice

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------

Vsupply vdd 0 {vdd}

Iref vdd iref 50u
Xbias iref vg vbn vbnc vbd vbdc vdd 0 mastic_bias

* ------------------------------------------------------------------------------
* Differential input through the gain stage impedance
* ------------------------------------------------------------------------------

Vcm    cm   0 {vdd - 0.5}
Vdiff  diff 0 0
Ep     srcp cm diff 0  0.5
En     srcn cm diff 0 -0.5
Rsrcp  srcp inp 1.4k
Rsrcn  srcn inn 1.4k

* ------------------------------------------------------------------------------
* Core and code pins
* ------------------------------------------------------------------------------

Xcore inp inn out code6 code5 code4 code3 code2 code1 code0 vbn vbd vbdc vdd 0 mastic_core

Vcode0 code0 0 0
Vcode1 code1 0 0
Vcode2 code2 0 0
Vcode3 code3 0 0
Vcode4 code4 0 0
Vcode5 code5 0 0
Vcode6 code6 0 0

.save v(out) v(vdd)

* ------------------------------------------------------------------------------
* Switching point against code
* ------------------------------------------------------------------------------

* A coarse sweep of 60 mV centred on the nominal S(c) finds the crossing, and a
* fine sweep of 2 mV around it in 20 uV steps places it. Points are kept few
* because many DC points fall back to gmin stepping under the HSPICE
* compatibility mode that sign-off sets. A failed measure leaves the 1 V marker
* in place, which puts every step that uses it far out of range.

.control
op
let supply = v(vdd)
set level = "$&supply"
let middle = supply / 2
set half = "$&middle"
set points = ( )
set failures = 0

foreach code 0 16 31 32 34 63 64 67 100 127
  let k = 0
  while k < 7
    let b = floor($code / 2^k) - 2 * floor($code / 2^(k + 1))
    let drive = b * $level
    alter vcode$&k dc = $&drive
    let k = k + 1
  end

  let low = ($code - 34) * 1.25e-3 - 0.03
  let high = ($code - 34) * 1.25e-3 + 0.03
  dc vdiff $&low $&high 1m
  let coarse = 1
  meas dc coarse when v(out)=$half cross=1

  let low = coarse - 1m
  let high = coarse + 1m
  dc vdiff $&low $&high 20u
  let fine = 1
  meas dc fine when v(out)=$half cross=1

  if fine = 1
    let count = $failures + 1
    set failures = "$&count"
  end
  set points = ( $points "$&fine" )
end

* Segments 0-16, 16-34, 34-67, 67-100, 100-127, then carries 31-32, 63-64
let step_a = ($points[2] - $points[1]) / 16 * 1e3
let step_b = ($points[5] - $points[2]) / 18 * 1e3
let step_c = ($points[8] - $points[5]) / 33 * 1e3
let step_d = ($points[9] - $points[8]) / 33 * 1e3
let step_e = ($points[10] - $points[9]) / 27 * 1e3
let step_f = ($points[4] - $points[3]) * 1e3
let step_g = ($points[7] - $points[6]) * 1e3
let zero = $points[5] * 1e3

echo "step_mv = $&step_a"
echo "step_mv = $&step_b"
echo "step_mv = $&step_c"
echo "step_mv = $&step_d"
echo "step_mv = $&step_e"
echo "step_mv = $&step_f"
echo "step_mv = $&step_g"
echo "zero_code_mv = $&zero"
echo "sweep_failures = $failures"
.endc

.end
