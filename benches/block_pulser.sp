MASTIC test-pulse injector into the line and channel load
* ------------------------------------------------------------------------------
* block_pulser.sp   test pulses, idle load and feedthrough at in
* ------------------------------------------------------------------------------

.include spice/mastic_pulser.spice

.options savecurrents=0

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------

vdd        vdd       0         {vdd}
vground    vss_pin   0         0
iitp       vdd       itp_src   25u
vitp       itp_src   itp       0

* ------------------------------------------------------------------------------
* Norton load of the line and channel
* ------------------------------------------------------------------------------

* in's own DC level at each corner, from the operating point of the extracted
* input stage with its bias (signoff sim signoff/mastic_input.toml block_input
* --corner tt,slow,slow_hot,fast, figure in_dc_v):
*   tt 0.254 V, slow 0.268 V, slow_hot 0.214 V, fast 0.231 V
* The corner is recognised by its supply and temperature.
bdc        in_dc     0         v = {vdd} < 1.7 ? (temper < 20 ? 0.268 : 0.214) : ({vdd} > 1.9 ? 0.231 : 0.254)
vac        in_src    in_dc     dc 0 ac 1
rload      in_src    in        25
cpad       in        0         0.5p
vprobe     in        in_pin    0

* ------------------------------------------------------------------------------
* Test pulse pins
* ------------------------------------------------------------------------------

* tp rises at 10 ns (low) and 40 ns (high) and stays high for 20 ns. tp_high
* changes only while tp is high.
vtp        tp        0         pwl(0 0 10n 0 10.1n {vdd} 30n {vdd} 30.1n 0 40n 0 40.1n {vdd} 60n {vdd} 60.1n 0)
vtp_high   tp_high   0         pwl(0 0 20n 0 20.1n {vdd})

xpulser    in_pin tp tp_high itp vdd vss_pin mastic_pulser

.save v(in) v(in_dc) v(itp) i(vprobe) i(vground) i(vitp)

.control

* ------------------------------------------------------------------------------
* Capacitance at in, switches open
* ------------------------------------------------------------------------------

op
ac lin 1 100meg 100meg
let admittance = i(vprobe)/v(in)
let idle_cap_pf = imag(admittance)/(2*pi*100e6)*1e12
echo "idle_cap_pf = $&idle_cap_pf"

* ------------------------------------------------------------------------------
* Pulses, feedthrough and idle currents
* ------------------------------------------------------------------------------

* A failed measure keeps its old value in ngspice, so every measure starts
* from a value it cannot return, and a figure resting on a failed measure is
* printed as 999.
tran 5p 80n

let drop = (v(in_dc) - v(in))*1e3
let in_dc_v = v(in_dc)[0]

let low_peak = -1
meas tran low_peak max drop from=9n to=16n
let high_peak = -1
meas tran high_peak max drop from=39n to=46n

let low_half = low_peak/2
let low_start = -1
meas tran low_start when drop=$&low_half rise=1 from=9n to=16n
let low_end = -1
meas tran low_end when drop=$&low_half fall=last from=9n to=16n
let high_half = high_peak/2
let high_start = -1
meas tran high_start when drop=$&high_half rise=1 from=39n to=46n
let high_end = -1
meas tran high_end when drop=$&high_half fall=last from=39n to=46n

let charge = drop/25e3
let low_charge = -1
meas tran low_charge integ charge from=9n to=16n
let high_charge = -1
meas tran high_charge integ charge from=39n to=46n

* Gate line during each pulse, from its level before the first
let gate = v(itp)*1e3
let gate_idle = -1
meas tran gate_idle avg gate from=4n to=9n
let gate_low = -1
meas tran gate_low max gate from=9n to=16n
let gate_high = -1
meas tran gate_high max gate from=39n to=46n

* tp falling with the switches meant to stay open, at both tp_high levels
let fall_low = -1e9
meas tran fall_low max drop from=29.9n to=36n
let rise_low = 1e9
meas tran rise_low min drop from=29.9n to=36n
let fall_high = -1e9
meas tran fall_high max drop from=59.9n to=66n
let rise_high = 1e9
meas tran rise_high min drop from=59.9n to=66n

* Idle with tp_high low (before the first pulse) and high (at the end). All
* that leaves vss apart from the reference is the idle current of the
* switches, sinks and drivers, with what they draw from in.
let ground_ua = i(vground)*1e6
let itp_ua = i(vitp)*1e6
let pin_ua = i(vprobe)*1e6
let ground_a = -1
meas tran ground_a avg ground_ua from=4n to=9n
let itp_a = -1
meas tran itp_a avg itp_ua from=4n to=9n
let pin_a = -1e9
meas tran pin_a avg pin_ua from=4n to=9n
let ground_b = -1
meas tran ground_b avg ground_ua from=70n to=80n
let itp_b = -1
meas tran itp_b avg itp_ua from=70n to=80n
let pin_b = -1e9
meas tran pin_b avg pin_ua from=70n to=80n

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let low_mv = low_peak
let high_mv = high_peak
let width_ns = (low_end - low_start)*1e9
let width_high_ns = (high_end - high_start)*1e9
let low_pc = low_charge*1e12
let high_pc = high_charge*1e12
let feedthrough_mv = max(max(abs(fall_low), abs(rise_low)), max(abs(fall_high), abs(rise_high)))
let idle_ua = max(abs(ground_a - itp_a), abs(ground_b - itp_b))
let leak_ua = max(abs(pin_a), abs(pin_b))
let reference_ua = itp_a
let kick_low_mv = gate_low - gate_idle
let kick_high_mv = gate_high - gate_idle

if low_peak < 0
  let low_mv = 999
end
if high_peak < 0
  let high_mv = 999
end
if low_peak < 0 | low_start < 0 | low_end < 0
  let width_ns = 999
end
if high_peak < 0 | high_start < 0 | high_end < 0
  let width_high_ns = 999
end
if low_charge < 0
  let low_pc = 999
end
if high_charge < 0
  let high_pc = 999
end
if gate_idle < 0 | gate_low < 0 | gate_high < 0
  let kick_low_mv = 999
  let kick_high_mv = 999
end
if fall_low = -1e9 | fall_high = -1e9 | rise_low = 1e9 | rise_high = 1e9
  let feedthrough_mv = 999
end
if ground_a < 0 | itp_a < 0 | ground_b < 0 | itp_b < 0
  let idle_ua = 999
  let reference_ua = 999
end
if pin_a = -1e9 | pin_b = -1e9
  let leak_ua = 999
end

echo "in_dc_v = $&in_dc_v"
echo "low_mv = $&low_mv"
echo "high_mv = $&high_mv"
echo "width_ns = $&width_ns"
echo "width_high_ns = $&width_high_ns"
echo "low_pc = $&low_pc"
echo "high_pc = $&high_pc"
echo "idle_ua = $&idle_ua"
echo "leak_ua = $&leak_ua"
echo "reference_ua = $&reference_ua"
echo "kick_low_mv = $&kick_low_mv"
echo "kick_high_mv = $&kick_high_mv"
echo "feedthrough_mv = $&feedthrough_mv"
.endc

.end
