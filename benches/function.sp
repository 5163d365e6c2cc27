MASTIC function bench
* ------------------------------------------------------------------------------
* function.sp   calibrate at word 10, fire pulses and test pulses
* ------------------------------------------------------------------------------

.include spice/mastic_frontend.spice
.include benches/channel.inc

.param word         = 10
.param t_release    = 110n
.param supply_start = 1
.param supply_ramp  = 1n

* Test pulses and standby
* tp rises 400 ns after the first anode pulse with tp_high low, then 480 ns
* after it with tp_high high. Each pulse's width is the pulser's own, so tp
* stays high for 20 ns. tp_high is static while tp is low, so it changes
* 10 ns after a rising edge of tp, once the pulse has ended.
Vtp          tp            0          pwl(
+ 0                 0
+ {t_pulses + 400n} 0  {t_pulses + 400.2n} {vdd}  {t_pulses + 420n} {vdd}  {t_pulses + 420.2n} 0
+ {t_pulses + 480n} 0  {t_pulses + 480.2n} {vdd}  {t_pulses + 500n} {vdd}  {t_pulses + 500.2n} 0 )
Vtp_high     tp_high       0          pwl(
+ 0                 0
+ {t_pulses + 410n} 0  {t_pulses + 410.2n} {vdd}  {t_pulses + 490n} {vdd}  {t_pulses + 490.2n} 0 )
Vsleep       sleep         0          0

* Anode pulses
* 40, 200, 3, 10 and 50 mV incident, 0.5 ns edges and 0.5 ns top, 80 ns apart
* from t_pulses. The last two stand beside the test pulses of the same
* equivalent amplitude.
Vanode anode 0 pwl(
+ 0                 0
+ {t_pulses}        0  {t_pulses + 0.5n}   -80m  {t_pulses + 1.0n}   -80m  {t_pulses + 1.5n}   0
+ {t_pulses + 80n}  0  {t_pulses + 80.5n}  -400m {t_pulses + 81.0n}  -400m {t_pulses + 81.5n}  0
+ {t_pulses + 160n} 0  {t_pulses + 160.5n} -6m   {t_pulses + 161.0n} -6m   {t_pulses + 161.5n} 0
+ {t_pulses + 240n} 0  {t_pulses + 240.5n} -20m  {t_pulses + 241.0n} -20m  {t_pulses + 241.5n} 0
+ {t_pulses + 320n} 0  {t_pulses + 320.5n} -100m {t_pulses + 321.0n} -100m {t_pulses + 321.5n} 0 )

.tran 0.1n {t_pulses + 560n} 0 0.5n

.control
save v(out) v(done) v(sat) i(vdd) v(xchannel.gp) v(xchannel.gn) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
run
write function.raw v(out) v(done) v(sat) i(vdd) v(xchannel.gp) v(xchannel.gn) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc

.end
