MASTIC comparator block bench
* ------------------------------------------------------------------------------
* block_comparator.sp   comparator and trim DAC at code 34
* ------------------------------------------------------------------------------

* Bin MOSFETs by finger width. Without it ngspice bins a multi-finger device by
* its total width, and DAC bits of 8 units or more carry 21 % more than the unit.
.options wnflag=1 savecurrents=0

.include spice/mastic_comparator.spice
.include spice/mastic_trim_dac.spice

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------

Vsupply vdd 0 {vdd}
Vsense  vdd vdd_comparator 0

Ibn vdd vbn 25u
Xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ibd vdd vbd 1u
Xbd vbd vbd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Cascode gate 0.3 V above its own source level, which keeps the unit source
* saturated at every corner
Ibdc vdd vbdc 1u
Xbdc vbdc vbdc cascode_foot 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vfoot cascode_foot 0 0.3

* ------------------------------------------------------------------------------
* Differential input
* ------------------------------------------------------------------------------

* Baseline plus three unit pulses (0.5 ns edges, 0.5 ns top) and one baseline
* step, each scaled by its gain, rounded by 1 GHz of front-end bandwidth, then split about the common
* mode and fed through the gain stage output resistance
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

* Code 34
Vcode0 code0 0 0
Vcode1 code1 0 {vdd}
Vcode2 code2 0 0
Vcode3 code3 0 0
Vcode4 code4 0 0
Vcode5 code5 0 {vdd}
Vcode6 code6 0 0

.save v(out) v(vdd) v(inp) v(inn) i(Vsense) i(Vdac_sense)

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

* The baseline sits 1.5 mV (one step at its largest) under the switching point.
* Pulse 1 peaks 2.2 mV above it and pulse 2 1 mV below it. The baseline then
* drops to 20 mV under the switching point, as in a channel set to a working
* threshold, and pulse 3 peaks 100 mV above it for the delay and edges.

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

dc vbase -0.06 0.06 0.5m
let coarse = 1
meas dc coarse when v(out)=$half cross=1
let low = coarse - 1m
let high = coarse + 1m
dc vbase $&low $&high 5u
let vsw = 1
meas dc vsw when v(out)=$half cross=1
set switching = "$&vsw"

let baseline = $switching - 1.5m
let gain1 = 3.7m
let gain2 = 0.5m
let gain3 = 120m
let gain4 = -18.5m
alter vbase dc = $&baseline
alter epulse1 gain = $&gain1
alter epulse2 gain = $&gain2
alter epulse3 gain = $&gain3
alter epulse4 gain = $&gain4
tran 5p 70n 0 10p

meas tran idle_out avg v(out) from=2n to=9n
meas tran supply_current avg i(vsense) from=2n to=9n
meas tran dac_current avg i(vdac_sense) from=2n to=9n
meas tran out_first max v(out) from=10n to=25n
meas tran out_second max v(out) from=30n to=45n
let input_diff = v(inp) - v(inn)
meas tran peak_first max input_diff from=10n to=13n
let t_out = 0
meas tran t_out when v(out)=$half rise=1 from=50n
let t_rise = 0
meas tran t_rise trig v(out) val=$low_edge rise=1 from=50n targ v(out) val=$high_edge rise=1 from=50n
let t_fall = 0
meas tran t_fall trig v(out) val=$high_edge fall=1 from=50n targ v(out) val=$low_edge fall=1 from=50n

let vsw_mv = $switching * 1e3
let fires_2p2 = 0
if out_first > $half
  let fires_2p2 = 1
end
let quiet_below = 0
if out_second < $half
  let quiet_below = 1
end
let overdrive_2p2_mv = (peak_first - $switching) * 1e3
let delay_ns = (t_out - 50.25n) * 1e9
let rise_ps = t_rise * 1e12
let fall_ps = t_fall * 1e12
* The DAC sinks its current through the comparator loads
let comparator_ma = (supply_current - dac_current) * 1e3
let dac_ma = dac_current * 1e3
let idle_out_v = idle_out

echo "vsw_mv = $&vsw_mv"
echo "fires_2p2 = $&fires_2p2"
echo "quiet_below = $&quiet_below"
echo "overdrive_2p2_mv = $&overdrive_2p2_mv"
echo "delay_ns = $&delay_ns"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "comparator_ma = $&comparator_ma"
echo "dac_ma = $&dac_ma"
echo "idle_out_v = $&idle_out_v"
.endc

.end
