MASTIC core trim step
* ------------------------------------------------------------------------------
* core_step.sp   trim step of the comparator core by input ramps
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
Vsleep sleep 0 0
Xbias iref sleep itp vg vbn vbnc vbd vbdc vdd 0 mastic_bias

* ------------------------------------------------------------------------------
* Differential input through the gain stage impedance
* ------------------------------------------------------------------------------

* The input ramps from vstart at the gain of eramp in mV/ns, because vslope
* rises 1 V a microsecond
Vstart start 0     0
Vslope slope 0     pwl(0 0 10u 10)
Eramp  diff  start slope 0 0

Vcm    cm    0     {vdd - 0.5}
Ep     srcp  cm    diff 0  0.5
En     srcn  cm    diff 0 -0.5
Rsrcp  srcp  inp   1.4k
Rsrcn  srcn  inn   1.4k

* ------------------------------------------------------------------------------
* Core and code pins
* ------------------------------------------------------------------------------

Xcore inp inn out code6 code5 code4 code3 code2 code1 code0 sleep vbn vbd vbdc vdd 0 mastic_core

Vcode0 code0 0 0
Vcode1 code1 0 0
Vcode2 code2 0 0
Vcode3 code3 0 0
Vcode4 code4 0 0
Vcode5 code5 0 0
Vcode6 code6 0 0

.save v(out) v(vdd) v(diff)

* ------------------------------------------------------------------------------
* Switching point against code
* ------------------------------------------------------------------------------

* S(c) is the input at which out rises through vdd/2 on a slow ramp. Ramps
* replace DC sweeps, whose points near the trip fell back to gmin stepping
* under the HSPICE compatibility mode that sign-off sets.
* A coarse ramp at 0.05 mV/ns across 60 mV centred on the nominal S(c) finds
* the crossing, and a fine ramp at 0.002 mV/ns across 2 mV around it places it.
* The core's lag reads the fine crossing under 15 uV high (14 uV at the slow
* corner and 4 uV at tt against DC sweeps in 5 uV steps), and a lag common to
* every code cancels in the steps. The 2 ns step limit holds the crossing
* within 1 uV of a finer limit. A failed measure leaves the 1 V marker in
* place, which puts every step that uses it far out of range.

.control
op
let supply = v(vdd)
set level = "$&supply"
let middle = supply / 2
set half = "$&middle"
set coarse_rate = 0.05
set fine_rate = 0.002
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
  let stop = 60m / $coarse_rate * 1u
  alter vstart dc = $&low
  alter eramp gain = $coarse_rate
  tran 1n $&stop 0 2n
  let coarse = 1
  meas tran coarse find v(diff) when v(out)=$half rise=1

  let low = coarse - 1m
  let stop = 2m / $fine_rate * 1u
  alter vstart dc = $&low
  alter eramp gain = $fine_rate
  tran 1n $&stop 0 2n
  let fine = 1
  meas tran fine find v(diff) when v(out)=$half rise=1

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
