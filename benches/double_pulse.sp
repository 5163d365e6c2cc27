MASTIC double pulse bench
* ------------------------------------------------------------------------------
* double_pulse.sp   two 200 mV pulses 40 ns apart against an isolated one
* ------------------------------------------------------------------------------

.include spice/mastic_frontend.spice
.include benches/channel.inc

.param word         = 10
.param t_release    = 110n
.param supply_start = 1
.param supply_ramp  = 1n

* Anode pulses
* 200 mV incident, isolated at t_pulses, then a pair 100 and 140 ns later.
Vanode anode 0 pwl(
+ 0                 0
+ {t_pulses}        0  {t_pulses + 0.5n}   -400m {t_pulses + 1.0n}   -400m {t_pulses + 1.5n}   0
+ {t_pulses + 100n} 0  {t_pulses + 100.5n} -400m {t_pulses + 101.0n} -400m {t_pulses + 101.5n} 0
+ {t_pulses + 140n} 0  {t_pulses + 140.5n} -400m {t_pulses + 141.0n} -400m {t_pulses + 141.5n} 0 )

.tran 0.1n {t_pulses + 200n} 0 0.5n

.control
save v(out)
run
write double_pulse.raw v(out)
.endc

.end
