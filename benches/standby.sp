MASTIC standby bench
* ------------------------------------------------------------------------------
* standby.sp   supply current and out in sleep, pulses on the line
* ------------------------------------------------------------------------------

.include spice/mastic_frontend.spice
.include benches/channel.inc

* Reset is held through the run, so the search never starts.
.param word         = 10
.param t_release    = 1u
.param supply_start = 1
.param supply_ramp  = 1n

* ------------------------------------------------------------------------------
* Modes
* ------------------------------------------------------------------------------

* The channel starts awake and sleep rises at 20 ns, so the entry into
* standby is part of the run.
Vtp          tp            0          0
Vtp_high     tp_high       0          0
Vsleep       sleep         0          pwl(0 0 20n 0 21n {vdd})

* ------------------------------------------------------------------------------
* Anode pulses
* ------------------------------------------------------------------------------

* 40 mV, 200 mV and 1 V incident at 300, 350 and 400 ns, after the current
* window, in the standard shape
Vanode anode 0 pwl(
+ 0      0
+ 300n   0  300.5n  -80m   301.0n  -80m   301.5n  0
+ 350n   0  350.5n  -400m  351.0n  -400m  351.5n  0
+ 400n   0  400.5n  -2     401.0n  -2     401.5n  0 )

.tran 0.1n 500n 0 0.5n

* mastic/standby.py takes the current and the edges of out from the raw file.
.control
save i(vdd) v(out)
run
write standby.raw i(vdd) v(out)
.endc

.end
