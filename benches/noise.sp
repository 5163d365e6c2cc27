MASTIC noise bench
* ------------------------------------------------------------------------------
* noise.sp   noise at the comparator input, 1 MHz to 2 GHz
* ------------------------------------------------------------------------------

.include spice/mastic_frontend.spice
.include benches/channel.inc

.param word         = 0
.param t_release    = 110n
.param supply_start = 1
.param supply_ramp  = 1n

* Quiet anode
* Modes
Vtp          tp            0          0
Vtp_high     tp_high       0          0
Vsleep       sleep         0          0

Vanode anode 0 dc 0 ac 1

* KLU breaks .noise in this ngspice, so the sparse solver is used.
.options sparse

.control
noise v(xchannel.gp, xchannel.gn) vanode dec 20 1meg 2g
setplot noise2
let vn_mv = onoise_total * 1000
print vn_mv
.endc

.end
