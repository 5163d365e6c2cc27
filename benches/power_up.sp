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

* Anode pulses
* 40, 200 and 3 mV incident after calibration, as in the function bench.
Vanode anode 0 pwl(
+ 0        0
+ 12.6000u 0  12.6005u -80m  12.6010u -80m  12.6015u 0
+ 12.6800u 0  12.6805u -400m 12.6810u -400m 12.6815u 0
+ 12.7600u 0  12.7605u -6m   12.7610u -6m   12.7615u 0 )

.control
save v(out) v(done) v(sat) v(in) i(vdd) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 0.1n 12.84u 0 1n
write power_up.raw v(out) v(done) v(sat) v(in) i(vdd) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc

.end
