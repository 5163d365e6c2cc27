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

* Anode pulses
* 40, 200 and 3 mV incident, 0.5 ns edges and 0.5 ns top, at 1.60, 1.68 and 1.76 us.
Vanode anode 0 pwl(
+ 0       0
+ 1.6000u 0  1.6005u -80m  1.6010u -80m  1.6015u 0
+ 1.6800u 0  1.6805u -400m 1.6810u -400m 1.6815u 0
+ 1.7600u 0  1.7605u -6m   1.7610u -6m   1.7615u 0 )

.control
save v(out) v(done) v(sat) i(vdd) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 0.1n 1.84u 0 0.5n
write function.raw v(out) v(done) v(sat) i(vdd) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc

.end
