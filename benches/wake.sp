MASTIC wake-up bench
* ------------------------------------------------------------------------------
* wake.sp   calibrate, sleep for 2 us, wake and calibrate again
* ------------------------------------------------------------------------------

.include spice/mastic_frontend.spice
.include benches/channel.inc

.param word         = 10
.param t_release    = 110n
.param supply_start = 1
.param supply_ramp  = 1n

* Standby
* sleep rises at the first pulse time after the calibration's deadline and
* falls 2 us later. The bench's own reference stops with it.
.param t_sleep = {t_pulses}
.param t_wake  = {t_sleep + 2u}
Vsleep       sleep         0          pwl(0 0 {t_sleep} 0 {t_sleep + 1n} {vdd} {t_wake} {vdd} {t_wake + 1n} 0)
Vtp          tp            0          0
Vtp_high     tp_high       0          0

* Quiet line
Vanode       anode         0          0

* The run ends 15 us after the wake, where done is due at the latest.
.tran 0.1n {t_wake + 15u} 0 1n

.control
save v(done) v(sat) v(sleep) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
run
write wake.raw v(done) v(sat) v(sleep) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc

.end
