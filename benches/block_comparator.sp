MASTIC comparator block bench
* ------------------------------------------------------------------------------
* block_comparator.sp   comparator core overdrive, delay and edges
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
Vsense  vdd vdd_core 0

Iref vdd iref 50u
Vsleep sleep 0 0
Xbias iref sleep itp vg vbn vbnc vbd vbdc vdd 0 mastic_bias

* ------------------------------------------------------------------------------
* Differential input
* ------------------------------------------------------------------------------

* The baseline ramps from vbase at the gain of eramp in mV/ns, because vslope
* rises 1 V a microsecond
Vbase   start 0     0
Vslope  slope 0     pwl(0 0 10u 10)
Eramp   base  start slope 0 0

* Baseline plus one unit pulse (0.5 ns edges, 0.5 ns top) scaled by its gain,
* rounded by 1 GHz of front-end bandwidth, then split about the common mode and
* fed through the gain stage output resistance
Vshape  unit  0     pwl(0 0 1n 0 1.5n 1 2n 1 2.5n 0)
Epulse  sum   base  unit 0 0
Rround  sum   diff  1k
Cround  diff  0     159f

Vcm    cm   0 {vdd - 0.5}
Ep     srcp cm diff 0  0.5
En     srcn cm diff 0 -0.5
Rsrcp  srcp inp 1.4k
Rsrcn  srcn inn 1.4k

* ------------------------------------------------------------------------------
* Core and TDC load
* ------------------------------------------------------------------------------

Xcore inp inn out code6 code5 code4 code3 code2 code1 code0 sleep vbn vbd vbdc vdd_core 0 mastic_core

Xtdc out 0 0 vdd vdd tdc_in sky130_fd_sc_hd__clkbuf_4
Ctdc_wire out 0 50f

Vcode0 code0 0 0
Vcode1 code1 0 0
Vcode2 code2 0 0
Vcode3 code3 0 0
Vcode4 code4 0 0
Vcode5 code5 0 0
Vcode6 code6 0 0

.save v(out) v(vdd) v(diff) i(Vsense)

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

* The switching point S(c) is the input at which out rises through vdd/2 on a
* slow ramp of the baseline. Ramps replace DC sweeps, whose points near the
* trip fell back to gmin stepping under the HSPICE compatibility mode. A coarse
* ramp at 0.05 mV/ns across 60 mV finds S(c), and a fine ramp at 0.001 mV/ns
* across 1.2 mV places it. The coarse crossing reads up to 0.18 mV high, inside
* the fine window. The fine one reads under 10 uV high (8 to 10 uV at the slow
* corner and 2 uV at tt against DC sweeps in 5 uV steps). The step limit of
* 2 ns holds the crossing within 1 uV of a finer limit.
* The baseline then sits 1.5 mV (one step at its largest) under S(c), and the
* smallest firing pulse is found by bisection on its peak to 0.05 mV. The
* quiet bound is a pulse that peaks at S(c), and the firing bound is found by
* doubling from 4 mV above it, up to 128 mV.
* The overdrive is the measured peak of the smallest firing pulse at the
* source resistors, less S(c). Core current is taken from the first pulse at
* code 34 before the pulse arrives.
* A failed measure keeps its old value in ngspice, so every measure starts
* from a value it cannot return. A search that fails to bracket, or rests on
* a failed measure, prints 999 in place of its figures.

.control
op
let supply = v(vdd)
set level = "$&supply"
let middle = supply / 2
set half = "$&middle"
set ratio = 0.987
set coarse_rate = 0.05
set fine_rate = 0.001
set baseline34 = 0
set baseline_valid = 0
set core = 999

foreach code 1 34 67
  let k = 0
  while k < 7
    let b = floor($code / 2^k) - 2 * floor($code / 2^(k + 1))
    let drive = b * $level
    alter vcode$&k dc = $&drive
    let k = k + 1
  end
  alter epulse gain = 0

* Switching point
  let low = ($code - 34) * 1.25e-3 - 0.03
  let stop = 60m / $coarse_rate * 1u
  alter vbase dc = $&low
  alter eramp gain = $coarse_rate
  tran 1n $&stop 0 2n
  let coarse = 1
  meas tran coarse find v(diff) when v(out)=$half rise=1
  let low = coarse - 0.6m
  let stop = 1.2m / $fine_rate * 1u
  alter vbase dc = $&low
  alter eramp gain = $fine_rate
  tran 1n $&stop 0 2n
  let fine = 1
  meas tran fine find v(diff) when v(out)=$half rise=1
  alter eramp gain = 0
  set switching = "$&fine"
  set valid = 1
  if fine = 1
    set valid = 0
  end

  let rest_level = fine - 1.5m
  set rest = "$&rest_level"
  if $code = 34
    set baseline34 = $rest
    set baseline_valid = $valid
  end
  alter vbase dc = $rest

* Bisection. Step 0 tries the quiet bound, step 1 doubles towards a firing
* bound, step 2 bisects, step 3 ends.
  set step = 0
  set quiet = 0
  set firing = 4m
  set firing_peak = 1
  set target = 0
  set shots = 0
  if $valid = 0
    set step = 3
  end
  while $step < 3
    let gain = ($switching + $target - $rest) / $ratio
    alter epulse gain = $&gain
    tran 5p 6n 0 10p
    let out_max = -1
    meas tran out_max max v(out) from=1n to=6n
    let peak = 1
    meas tran peak max v(diff) from=1n to=4n
    if out_max < 0
      set step = 3
      set valid = 0
    end
    if peak = 1
      set step = 3
      set valid = 0
    end
    let fired = 0
    if out_max > $half
      let fired = 1
    end

    if $code = 34
      if $shots = 0
        let current = -1
        meas tran current avg i(vsense) from=0.1n to=0.9n
        let core_ma = current * 1e3
        set core = "$&core_ma"
      end
    end

    if $step = 2
      if fired = 1
        set firing = $target
        set firing_peak = "$&peak"
      else
        set quiet = $target
      end
      let width = $firing - $quiet
      let next = ($firing + $quiet) / 2
      set target = "$&next"
      if width < 0.05m
        set step = 3
      end
    end
    if $step = 1
      if fired = 1
        set firing = $target
        set firing_peak = "$&peak"
        let next = ($firing + $quiet) / 2
        set target = "$&next"
        set step = 2
      else
        set quiet = $target
        let next = 2 * $target
        set target = "$&next"
        if $target > 0.13
          set step = 3
          set valid = 0
        end
      end
    end
    if $step = 0
      if fired = 1
        set step = 3
        set valid = 0
      else
        set target = $firing
        set step = 1
      end
    end

    let count = $shots + 1
    set shots = "$&count"
    if $shots > 24
      set step = 3
      set valid = 0
    end
  end

  let vsw_mv = 999
  let overdrive_mv = 999
  if $valid = 1
    let vsw_mv = $switching * 1e3
    let overdrive_mv = ($firing_peak - $switching) * 1e3
  end
  echo "vsw_mv = $&vsw_mv"
  echo "overdrive_mv = $&overdrive_mv"
  echo "search_shots = $shots"
end

* ------------------------------------------------------------------------------
* Delay and edges at code 34
* ------------------------------------------------------------------------------

* The baseline drops to 20 mV under the code 34 switching point, and the pulse
* peaks 100 mV above it, so that out falls cleanly after the pulse.
let k = 0
while k < 7
  let b = floor(34 / 2^k) - 2 * floor(34 / 2^(k + 1))
  let drive = b * $level
  alter vcode$&k dc = $&drive
  let k = k + 1
end
let rest_level = $baseline34 - 18.5m
alter vbase dc = $&rest_level
let gain = 120m / $ratio
alter epulse gain = $&gain
tran 5p 6n 0 10p

let t_out = -1
meas tran t_out when v(out)=$half rise=1 from=1n
let bottom = $level / 10
let top = $level * 0.9
let t_rise = -1
meas tran t_rise trig v(out) val=$&bottom rise=1 from=1n targ v(out) val=$&top rise=1 from=1n
let t_fall = -1
meas tran t_fall trig v(out) val=$&top fall=1 from=1n targ v(out) val=$&bottom fall=1 from=1n
let delay_ns = (t_out - 1.25n) * 1e9
let rise_ps = t_rise * 1e12
let fall_ps = t_fall * 1e12
if t_out < 0
  let delay_ns = 999
end
if t_rise < 0
  let rise_ps = 999e3
end
if t_fall < 0
  let fall_ps = 999e3
end
if $baseline_valid = 0
  let delay_ns = 999
  let rise_ps = 999e3
  let fall_ps = 999e3
end
echo "delay_ns = $&delay_ns"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "core_ma = $core"
.endc

.end
