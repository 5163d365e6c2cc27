MASTIC comparator block bench
* ------------------------------------------------------------------------------
* block_comparator.sp   comparator and trim DAC on the real bias
* ------------------------------------------------------------------------------

* Bin MOSFETs by finger width, as the HSPICE mode of sign-off already does. Plain
* ngspice otherwise bins a multi-finger device by its total width, and DAC bits
* of 8 units or more then carry 21 % more than the unit.
.options savecurrents=0

.include spice/mastic_comparator.spice
.include spice/mastic_trim_dac.spice
.include spice/mastic_bias.spice

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------

Vsupply vdd 0 {vdd}
Vsense  vdd vdd_comparator 0

Iref vdd iref 50u
Xbias iref vg vbn vbnc vbd vbdc vdd 0 mastic_bias

* ------------------------------------------------------------------------------
* Differential input
* ------------------------------------------------------------------------------

* Baseline plus three unit pulses (0.5 ns edges, 0.5 ns top) and one baseline
* step, each scaled by its gain, rounded by 1 GHz of front-end bandwidth, then
* split about the common mode and fed through the gain stage output resistance
Vbase     base   0     0
Vshape1   unit1  0     pwl(0 0 10n 0 10.5n 1 11n 1 11.5n 0)
Vshape2   unit2  0     pwl(0 0 30n 0 30.5n 1 31n 1 31.5n 0)
Vshape3   unit3  0     pwl(0 0 50n 0 50.5n 1 51n 1 51.5n 0)
Vshape4   unit4  0     pwl(0 0 40n 0 40.5n 1)
Epulse1   sum1   base  unit1 0 1m
Epulse2   sum2   sum1  unit2 0 1m
Epulse3   sum3   sum2  unit3 0 1m
Epulse4   sum4   sum3  unit4 0 1m
Rround    sum4   diff  1k
Cround    diff   0     159f

Vcm    cm   0 {vdd - 0.5}
Ep     srcp cm diff 0  0.5
En     srcn cm diff 0 -0.5
Rsrcp  srcp inp 1.4k
Rsrcn  srcn inn 1.4k

* ------------------------------------------------------------------------------
* Comparator, DAC and TDC load
* ------------------------------------------------------------------------------

Xcomparator inp inn out trimp trimn vbn vdd_comparator 0 mastic_comparator
Xdac code6 code5 code4 code3 code2 code1 code0 trimp trimn vbd vbdc vdd dac_ground mastic_trim_dac
Vdac_sense dac_ground 0 0

Xtdc out 0 0 vdd vdd tdc_in sky130_fd_sc_hd__clkbuf_4
Ctdc_wire out 0 50f

Vcode0 code0 0 0
Vcode1 code1 0 0
Vcode2 code2 0 0
Vcode3 code3 0 0
Vcode4 code4 0 0
Vcode5 code5 0 0
Vcode6 code6 0 0

.save v(out) v(vdd) v(diff) i(Vsense) i(Vdac_sense)

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

* At code 34 the baseline sits 1.5 mV (one step at its largest) under the
* switching point. Pulse 1 peaks 2.2 mV above it and pulse 2 1 mV below it.
* The baseline then drops to 20 mV under the switching point, and pulse 3
* peaks 100 mV above it for the delay and edges.
* At code 100 the baseline stays where it was at code 34, as in a calibrated
* channel set to a high word, so pulses 1 and 2 must swing about 80 mV and the
* comparator starts from deep below its switching point.
* Pulse gains are divided by the rounded pulse's peak (0.987 of its top), and
* the overdrive is printed from the peak that reached the source resistors.
* fires_2p2 and quiet_below are printed once for each code.

.control
op
let supply = v(vdd)
set level = "$&supply"
let middle = supply / 2
set half = "$&middle"
let bottom = supply / 10
set low_edge = "$&bottom"
let top = supply * 0.9
set high_edge = "$&top"
set ratio = 0.987

foreach code 34 100
  let k = 0
  while k < 7
    let b = floor($code / 2^k) - 2 * floor($code / 2^(k + 1))
    let drive = b * $level
    alter vcode$&k dc = $&drive
    let k = k + 1
  end

  let low = ($code - 34) * 1.25e-3 - 0.06
  let high = ($code - 34) * 1.25e-3 + 0.06
  dc vbase $&low $&high 0.5m
  let coarse = 1
  meas dc coarse when v(out)=$half cross=1
  let low = coarse - 1m
  let high = coarse + 1m
  dc vbase $&low $&high 5u
  let vsw = 1
  meas dc vsw when v(out)=$half cross=1
  set switching = "$&vsw"
  if $code = 34
    let baseline = vsw - 1.5m
    set rest = "$&baseline"
  end

  let gain1 = ($switching + 2.2m - $rest) / $ratio
  let gain2 = ($switching - 1m - $rest) / $ratio
  let gain3 = 120m / $ratio
  let gain4 = -18.5m
  alter vbase dc = $rest
  alter epulse1 gain = $&gain1
  alter epulse2 gain = $&gain2
  alter epulse3 gain = $&gain3
  alter epulse4 gain = $&gain4
  tran 5p 70n 0 10p

  meas tran idle_out avg v(out) from=2n to=9n
  meas tran out_first max v(out) from=10n to=25n
  meas tran out_second max v(out) from=30n to=39n
  meas tran peak_first max v(diff) from=10n to=13n
  let fires_2p2 = 0
  if out_first > $half
    let fires_2p2 = 1
  end
  let quiet_below = 0
  if out_second < $half
    let quiet_below = 1
  end
  let vsw_mv = $switching * 1e3
  let overdrive_mv = (peak_first - $switching) * 1e3
  let idle_out_v = idle_out

  if $code = 34
    echo "vsw_mv = $&vsw_mv"
    echo "overdrive_2p2_mv = $&overdrive_mv"
  else
    echo "vsw_code100_mv = $&vsw_mv"
    echo "overdrive_code100_mv = $&overdrive_mv"
  end
  echo "fires_2p2 = $&fires_2p2"
  echo "quiet_below = $&quiet_below"
  echo "idle_out_v = $&idle_out_v"

  if $code = 34
    meas tran supply_current avg i(vsense) from=2n to=9n
    meas tran dac_current avg i(vdac_sense) from=2n to=9n
    let t_out = 0
    meas tran t_out when v(out)=$half rise=1 from=50n
    let t_rise = 0
    meas tran t_rise trig v(out) val=$low_edge rise=1 from=50n targ v(out) val=$high_edge rise=1 from=50n
    let t_fall = 0
    meas tran t_fall trig v(out) val=$high_edge fall=1 from=50n targ v(out) val=$low_edge fall=1 from=50n
    let delay_ns = (t_out - 50.25n) * 1e9
    let rise_ps = t_rise * 1e12
    let fall_ps = t_fall * 1e12
* The DAC sinks its current through the comparator loads
    let comparator_ma = (supply_current - dac_current) * 1e3
    let dac_ma = dac_current * 1e3
    echo "delay_ns = $&delay_ns"
    echo "rise_ps = $&rise_ps"
    echo "fall_ps = $&fall_ps"
    echo "comparator_ma = $&comparator_ma"
    echo "dac_ma = $&dac_ma"
  end
end
.endc

.end
