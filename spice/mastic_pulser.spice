* ------------------------------------------------------------------------------
* mastic_pulser.spice   test-pulse injector into the channel input
* ------------------------------------------------------------------------------

.subckt mastic_pulser in tp tp_high itp vdd vss

* ------------------------------------------------------------------------------
* Reference branch and gate line
* ------------------------------------------------------------------------------

* One 2 x 0.25 unit at 25 uA, the finger of every copy below. The short
* length keeps the sinks' drain charge small, because in supplies it when a
* switch closes onto a discharged sink drain.
xref        itp         itp         vss         vss         sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1 ad=1.0 as=1.0 pd=5.0 ps=5.0

* 3 pF. The starve devices of the drivers couple their drain swing onto the
* line, which rises by about 7 mV during a low pulse and 25 mV during a high
* one at tt. The sink counts below were set with that rise in place.
xdecap1     itp         vss                                 sky130_fd_pr__cap_mim_m3_1 w=25 l=30
xdecap2     itp         vss                                 sky130_fd_pr__cap_mim_m3_1 w=25 l=30

* ------------------------------------------------------------------------------
* Sinks and switches
* ------------------------------------------------------------------------------

* Two sinks, each behind its own switch, so that a low pulse carries the
* channel charge of a switch sized for 0.4 mA only. 16 units set the low peak
* on the extracted block (9.1 to 10.7 mV at the four corners). The bias
* block's itp finger runs about 5 % above 25 uA into this diode, so the high
* sink has 60 units rather than 64, which centres the high pulse in the
* channel.
xsink_low   mid_low     itp         vss         vss         sky130_fd_pr__nfet_01v8 w=32 l=0.25 nf=16 ad=9.6 as=12.0 pd=16.0 ps=28.0
xsink_high  mid_high    itp         vss         vss         sky130_fd_pr__nfet_01v8 w=120 l=0.25 nf=60 ad=30.0 as=60.0 pd=30.0 ps=180.0

* 4.5 um fingers in both. At slow_hot, where in sits lowest, the drop at the
* pulse top is 30 mV in the low path and 28 mV in the high path. Wider
* switches would take the idle load on in past 0.1 pF.
xswitch_low in          drive_low   mid_low     vss         sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=4 ad=4.5 as=9.0 pd=2.0 ps=22.0
xswitch_high in         drive_high  mid_high    vss         sky130_fd_pr__nfet_01v8 w=72 l=0.15 nf=16 ad=18.0 as=36.0 pd=8.0 ps=88.0

* ------------------------------------------------------------------------------
* One-shot on the rising edge of tp
* ------------------------------------------------------------------------------

* x falls at the current of three units, so the delay follows the bias
xdelay_p    x           tp          vdd         vdd         sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.5 as=0.5 pd=3.0 ps=3.0
xdelay_n    x           tp          starve      vss         sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.5 as=0.5 pd=3.0 ps=3.0
xstarve     starve      itp         vss         vss         sky130_fd_pr__nfet_01v8 w=6 l=0.25 nf=3 ad=2.4 as=2.4 pd=6.0 ps=6.0
xdelay_cap  vss         x           vss         vss         sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=1.0 as=1.0 pd=5.0 ps=5.0

* The x pfet outweighs the stacked nfets, so nb flips well above mid-supply
* and the one-shot does not lengthen with the supply.
xnand_tp_p  nb          tp          vdd         vdd         sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.5 as=0.5 pd=3.0 ps=3.0
xnand_x_p   nb          x           vdd         vdd         sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=4.2 as=4.2 pd=13.4 ps=13.4
xnand_tp_n  nb          tp          nand_mid    vss         sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=2.1 as=1.5 pd=7.4 ps=1.0
xnand_x_n   nand_mid    x           vss         vss         sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=1.5 as=2.1 pd=1.0 ps=7.4

* ------------------------------------------------------------------------------
* Switch drivers
* ------------------------------------------------------------------------------

* The pull-ups are quick and the pull-downs run at the current of 5 and 16
* units, about 1.2 V/ns at tt. The switch's channel charge then leaves
* through in over about 0.5 ns, and the bump it adds at the end of a pulse
* stays within 2 % of the top.
xlow_p      drive_low   nb          vdd         vdd         sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=1.5 as=1.5 pd=7.0 ps=7.0
xlow_starve drive_low   itp         low_fall    vss         sky130_fd_pr__nfet_01v8 w=10 l=0.25 nf=5 ad=3.0 as=3.6 pd=6.0 ps=6.0
xlow_n      low_fall    nb          vss         vss         sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.7 as=0.7 pd=3.4 ps=3.4

* The high driver is a NOR of nb and the complement of tp_high, so the
* switch's gate charge comes from vdd and tp_high drives two small gates.
* The enable pfet is wide, and high_up stays at vdd between pulses, so the
* pull-up is nearly as quick as one pfet from vdd.
xhigh_inv_p high_off    tp_high     vdd         vdd         sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.5 as=0.5 pd=3.0 ps=3.0
xhigh_inv_n high_off    tp_high     vss         vss         sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.5 as=0.5 pd=3.0 ps=3.0
xhigh_en_p  high_up     high_off    vdd         vdd         sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=21.0 as=16.8 pd=19.0 ps=5.6
xhigh_p     drive_high  nb          high_up     vdd         sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=3.0 as=6.0 pd=1.0 ps=14.0
xhigh_starve drive_high itp         high_fall   vss         sky130_fd_pr__nfet_01v8 w=32 l=0.25 nf=16 ad=9.6 as=10.8 pd=16.0 ps=20.0
xhigh_n     high_fall   nb          vss         vss         sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=2.8 as=2.8 pd=9.4 ps=9.4
xhigh_hold  drive_high  high_off    vss         vss         sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.5 as=0.5 pd=3.0 ps=3.0

.ends mastic_pulser
