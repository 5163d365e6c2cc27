MASTIC double pulse bench
* ------------------------------------------------------------------------------
* double_pulse.sp   pulse pairs and a 1 V overload against isolated pulses
* ------------------------------------------------------------------------------

.include spice/mastic_frontend.spice
.include benches/channel.inc

.param word         = 10
.param t_release    = 110n
.param supply_start = 1
.param supply_ramp  = 1n

* Modes
Vtp          tp            0          0
Vtp_high     tp_high       0          0
Vsleep       sleep         0          0

* Anode pulses
* 40 mV isolated at t_pulses, 200 mV isolated at 120 ns, a 200 mV pair at 240
* and 280 ns, then 1 V at 400 ns and 40 mV at 440 ns. The isolated 40 mV pulse
* comes first because a large pulse lifts in through the coupling capacitor for
* microseconds (about 1 mV after 1 V). Pulses compared with each other start a
* whole number of clock periods apart.
Vanode anode 0 pwl(
+ 0                 0
+ {t_pulses}        0  {t_pulses + 0.5n}   -80m  {t_pulses + 1.0n}   -80m  {t_pulses + 1.5n}   0
+ {t_pulses + 120n} 0  {t_pulses + 120.5n} -400m {t_pulses + 121.0n} -400m {t_pulses + 121.5n} 0
+ {t_pulses + 240n} 0  {t_pulses + 240.5n} -400m {t_pulses + 241.0n} -400m {t_pulses + 241.5n} 0
+ {t_pulses + 280n} 0  {t_pulses + 280.5n} -400m {t_pulses + 281.0n} -400m {t_pulses + 281.5n} 0
+ {t_pulses + 400n} 0  {t_pulses + 400.5n} -2    {t_pulses + 401.0n} -2    {t_pulses + 401.5n} 0
+ {t_pulses + 440n} 0  {t_pulses + 440.5n} -80m  {t_pulses + 441.0n} -80m  {t_pulses + 441.5n} 0 )

.tran 0.1n {t_pulses + 480n} 0 0.5n

.control
save v(out) v(in)
run
write double_pulse.raw v(out) v(in)
.endc

.end
