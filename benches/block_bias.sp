MASTIC bias block with test mirror units
* ------------------------------------------------------------------------------
* block_bias.sp   bias voltages, mirrored unit currents and margins
* ------------------------------------------------------------------------------

.include spice/mastic_bias.spice

.options savecurrents=0

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------

vdd        vdd       0         {vdd}
iref       vdd       iref      50u
vsleep     sleep     0         0

xbias      iref sleep itp vg vbn vbnc vbd vbdc vdd 0 mastic_bias

* test-pulse reference into an nfet diode's gate voltage
vitp       itp       0         0.7

* ------------------------------------------------------------------------------
* Test units
* ------------------------------------------------------------------------------

* bare tail unit, drain where a cascode would hold it
vtail      tail_d    0         0.27
xtail      tail_d    vbn  0    0  sky130_fd_pr__nfet_01v8 w=4 l=1   nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascoded tail unit, drain at a gain stage tail node
vcas       cas_d     0         0.9
xcas_top   cas_d     vbnc cas_mid 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcas_bot   cas_mid   vbn  0    0  sky130_fd_pr__nfet_01v8 w=4 l=1   nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascoded DAC unit, drain at a comparator trim node
vdac       dac_d     0         1.2
xdac_top   dac_d     vbdc dac_mid 0 sky130_fd_pr__nfet_01v8 w=1 l=1   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_bot   dac_mid   vbd  0    0  sky130_fd_pr__nfet_01v8 w=1 l=4   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The replica's devices are renumbered in the extracted block, so its current
* is read from a copy of its shunt held at the shunt's own voltage.
erep       rep_copy  0         xbias.replica_src 0 1
vrep       rep_copy  rep_res   0
xrep_shunt rep_res   0    0       sky130_fd_pr__res_high_po w=5.73 l=27

.control

op

* ------------------------------------------------------------------------------
* Bias voltages
* ------------------------------------------------------------------------------

let vg_v   = v(vg)
let vbn_v  = v(vbn)
let vbnc_v = v(vbnc)
let vbd_v  = v(vbd)
let vbdc_v = v(vbdc)
print vg_v vbn_v vbnc_v vbd_v vbdc_v

* ------------------------------------------------------------------------------
* Currents
* ------------------------------------------------------------------------------

let tail_unit_ua    = -i(vtail)*1e6
let cascode_unit_ua = -i(vcas)*1e6
let dac_unit_ua     = -i(vdac)*1e6
let replica_ua      = i(vrep)*1e6
let itp_ua          = i(vitp)*1e6
let bias_ma         = -i(vdd)*1e3
print tail_unit_ua cascode_unit_ua dac_unit_ua replica_ua itp_ua bias_ma

* ------------------------------------------------------------------------------
* Headroom under the cascodes
* ------------------------------------------------------------------------------

let tail_vds_v     = v(cas_mid)
let tail_margin_mv = (v(cas_mid)-@m.xcas_bot.msky130_fd_pr__nfet_01v8[vdsat])*1e3
let dac_vds_v      = v(dac_mid)
let dac_margin_mv  = (v(dac_mid)-@m.xdac_bot.msky130_fd_pr__nfet_01v8[vdsat])*1e3
print tail_vds_v tail_margin_mv dac_vds_v dac_margin_mv

.endc

.end
