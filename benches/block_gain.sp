MASTIC gain stage block bench
* ------------------------------------------------------------------------------
* block_gain.sp   gain, bandwidth, noise and overload recovery
* ------------------------------------------------------------------------------

.include spice/mastic_gain.spice

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------

Vdd        vdd       0    {vdd}

* The stage's own vss is read through a probe, so its current is the tail current.
Vtail      vss_gain  0    0

* Cascoded diode, so the unit sees the same drain voltage as the tail device
Ibn        vdd       vbn      25u
Xbn_cas    vbn       vbnc     bn_mid  0  sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbn        bn_mid    vbn      0       0  sky130_fd_pr__nfet_01v8 w=4 l=1   ad=1.16 as=1.16 pd=8.58 ps=8.58

* Narrow diode at 25 uA puts the tail device about 0.28 V above vss and
* tracks its saturation voltage over the corners.
Ibnc       vdd       vbnc     25u
Xbnc       vbnc      vbnc     0       0  sky130_fd_pr__nfet_01v8 w=1 l=1.2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Input drive
* ------------------------------------------------------------------------------

* cg_sig and cg_ref of the input stage, both about 0.16 V below vdd. Two 0.4 V
* pulses 40 ns apart overload the stage as a 200 mV anode pulse does.
Vsig       sig       0    dc {vdd - 0.16} ac 1
+                         pulse({vdd - 0.16} {vdd - 0.56} 5n 0.5n 0.5n 0.5n 40n)
Rsig       sig       inp   130

Vref       ref       0    {vdd - 0.16}
Rref       ref       inn   1k
Cref       inn       vdd   10p

* ------------------------------------------------------------------------------
* Stage and comparator load
* ------------------------------------------------------------------------------

Xgain      inp inn outp outn vbn vbnc vdd vss_gain  mastic_gain

Ccomp_p    outp      0    20f
Ccomp_n    outn      0    20f

* KLU breaks .noise in this ngspice, so the sparse solver is used.
.options sparse

.control
* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------

op
let cm_v      = (v(outp) + v(outn)) / 2
let cm_drop_v = v(vdd) - cm_v
let tail_ma   = i(vtail) * 1000
print cm_v cm_drop_v tail_ma

* ------------------------------------------------------------------------------
* Output noise, 1 MHz to 2 GHz
* ------------------------------------------------------------------------------

noise v(outp, outn) vsig dec 40 1meg 2g
let vn_out_mv = onoise_total * 1000
print vn_out_mv

* ------------------------------------------------------------------------------
* Gain and bandwidth
* ------------------------------------------------------------------------------

save outp outn inp inn
ac dec 40 1meg 10g
let transfer   = (v(outp) - v(outn)) / (v(inp) - v(inn))
let gain       = real(transfer[0])
let gain_db    = db(transfer)
let corner_db  = gain_db[0] - 3
let bw_hz      = 0
meas ac bw_hz when gain_db=corner_db fall=1
let bw_ghz     = bw_hz / 1e9
print gain bw_ghz

* ------------------------------------------------------------------------------
* Overload recovery
* ------------------------------------------------------------------------------

* The first pulse ends at 6.5 ns. The settling time runs from there until the
* output stays within 1 mV of its baseline, and shift_ps compares the two
* pulses' crossings of 0.1 V away from the baseline. The crossings are taken
* on the magnitude, so that a stage of the wrong sign still reports its gain.
tran 5p 60n
let vdiff     = v(outp) - v(outn)
let deviation = abs(vdiff - vdiff[0])
let t_quiet   = 44e-9
let t_first   = 0
let t_second  = 0
meas tran t_quiet  when deviation=1m cross=last from=6.5n to=44n
meas tran t_first  when deviation=0.1 rise=1
meas tran t_second when deviation=0.1 rise=2
let settle_ns = (t_quiet - 6.5e-9) * 1e9
let shift_ps  = abs(t_second - t_first - 40e-9) * 1e12
print settle_ns shift_ps
.endc

.end
