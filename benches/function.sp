MASTIC function bench
* ------------------------------------------------------------------------------
* function.sp   calibrate at word 10, fire 40 and 200 mV, not 3 mV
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
* 40, 200 and 3 mV incident, 0.5 ns edges and 0.5 ns top, 80 ns apart from t_pulses.
Vanode anode 0 pwl(
+ 0                 0
+ {t_pulses}        0  {t_pulses + 0.5n}   -80m  {t_pulses + 1.0n}   -80m  {t_pulses + 1.5n}   0
+ {t_pulses + 80n}  0  {t_pulses + 80.5n}  -400m {t_pulses + 81.0n}  -400m {t_pulses + 81.5n}  0
+ {t_pulses + 160n} 0  {t_pulses + 160.5n} -6m   {t_pulses + 161.0n} -6m   {t_pulses + 161.5n} 0 )

.tran 0.1n {t_pulses + 240n} 0 0.5n

.control
save v(out) v(done) v(sat) i(vdd) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
run
write function.raw v(out) v(done) v(sat) i(vdd) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc

.end
