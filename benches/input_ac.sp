MASTIC input return loss
* ------------------------------------------------------------------------------
* input_ac.sp   pad voltage and current for the return loss
* ------------------------------------------------------------------------------

.include spice/mastic_frontend.spice
.include benches/channel.inc

.param word         = 0
.param t_release    = 110n
.param supply_start = 1
.param supply_ramp  = 1n

* Modes
Vtp          tp            0          0
Vtp_high     tp_high       0          0
Vsleep       sleep         0          0

* Anode source
* The reference plane is the pad node in, so the pad capacitor counts as part
* of the chip.
Vanode anode 0 dc 0 ac 1

.control
ac dec 100 10meg 500meg
write input_ac.raw v(in) i(vprobe)
.endc

.end
