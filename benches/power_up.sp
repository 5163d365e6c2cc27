MASTIC power-up run
* ------------------------------------------------------------------------------
* power_up.sp   ramp vdd, hold reset 10 us, calibrate and fire
* ------------------------------------------------------------------------------

* The make target fills in the kit and project paths and runs this deck
* with plain ngspice, outside sign-off.
.lib $KIT_LIB tt
.include $KIT_CELLS
.include $ROOT/spice/mastic_input.spice
.include $ROOT/spice/mastic_gain.spice
.include $ROOT/spice/mastic_bias.spice
.include $ROOT/spice/mastic_core.spice
.include $ROOT/spice/mastic_frontend.spice
.include channel.inc

.temp  27
.param vdd          = 1.8
.param word         = 10
.param supply_start = 0
.param supply_ramp  = 1u
.param t_release    = 11.01u

* Modes
Vtp          tp            0          0
Vtp_high     tp_high       0          0
Vsleep       sleep         0          0

* Anode pulses
* 40, 200 and 3 mV incident after calibration, as in the function bench.
Vanode anode 0 pwl(
+ 0                 0
+ {t_pulses}        0  {t_pulses + 0.5n}   -80m  {t_pulses + 1.0n}   -80m  {t_pulses + 1.5n}   0
+ {t_pulses + 80n}  0  {t_pulses + 80.5n}  -400m {t_pulses + 81.0n}  -400m {t_pulses + 81.5n}  0
+ {t_pulses + 160n} 0  {t_pulses + 160.5n} -6m   {t_pulses + 161.0n} -6m   {t_pulses + 161.5n} 0 )

.tran 0.1n {t_pulses + 240n} 0 1n

.control
save v(out) v(done) v(sat) v(in) i(vdd) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
run
write power_up.raw v(out) v(done) v(sat) v(in) i(vdd) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc

.end
