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
* 200 mV incident, isolated at 1.60 us, then a pair at 1.70 and 1.74 us.
Vanode anode 0 pwl(
+ 0       0
+ 1.6000u 0  1.6005u -400m 1.6010u -400m 1.6015u 0
+ 1.7000u 0  1.7005u -400m 1.7010u -400m 1.7015u 0
+ 1.7400u 0  1.7405u -400m 1.7410u -400m 1.7415u 0 )

.control
save v(out)
tran 0.1n 1.8u 0 0.5n
write double_pulse.raw v(out)
.endc

.end
