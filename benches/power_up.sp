MASTIC power-up run
* ------------------------------------------------------------------------------
* power_up.sp   ramp vdd in sleep and reset, calibrate and fire
* ------------------------------------------------------------------------------

* The make target extracts the drawn leaves, fills in the kit and project
* paths and runs this deck with plain ngspice, outside sign-off.
.lib $KIT_LIB tt
.include $KIT_CELLS
.include $ROOT/build/extracted/mastic_input.spice
.include $ROOT/build/extracted/mastic_gain.spice
.include $ROOT/build/extracted/mastic_bias.spice
.include $ROOT/build/extracted/mastic_core.spice
.include $ROOT/build/extracted/mastic_pulser.spice
.include $ROOT/spice/mastic_frontend.spice
.include channel.inc

.temp  27
.param vdd          = 1.8
.param word         = 10
.param supply_start = 0
.param supply_ramp  = 1u
.param t_sleep_end  = 1.01u
.param t_release    = 11.51u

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

* Powered up with sleep and rst_n both asserted, as the datasheet asks. The
* wake wait of 250 cycles from the fall of sleep ends about 10.1 us later, so
* rst_n is released after it and the search starts at the release.
Vsleep       sleep         0          pwl(0 {vdd} {t_sleep_end} {vdd} {t_sleep_end + 1n} 0)

* Anode pulses
* 40, 200, 3, 10 and 50 mV incident after calibration, as in the function bench.
Vanode anode 0 pwl(
+ 0                 0
+ {t_pulses}        0  {t_pulses + 0.5n}   -80m  {t_pulses + 1.0n}   -80m  {t_pulses + 1.5n}   0
+ {t_pulses + 80n}  0  {t_pulses + 80.5n}  -400m {t_pulses + 81.0n}  -400m {t_pulses + 81.5n}  0
+ {t_pulses + 160n} 0  {t_pulses + 160.5n} -6m   {t_pulses + 161.0n} -6m   {t_pulses + 161.5n} 0
+ {t_pulses + 240n} 0  {t_pulses + 240.5n} -20m  {t_pulses + 241.0n} -20m  {t_pulses + 241.5n} 0
+ {t_pulses + 320n} 0  {t_pulses + 320.5n} -100m {t_pulses + 321.0n} -100m {t_pulses + 321.5n} 0 )

.tran 0.1n {t_pulses + 560n} 0 1n

.control
save v(out) v(done) v(sat) v(in) i(vdd) v(xchannel.gp) v(xchannel.gn) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
run
write power_up.raw v(out) v(done) v(sat) v(in) i(vdd) v(xchannel.gp) v(xchannel.gn) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc

.end
