* ------------------------------------------------------------------------------
* mastic_comparator.spice   continuous-time leading-edge comparator
* ------------------------------------------------------------------------------

.subckt mastic_comparator inp inn out trimp trimn vbn vdd vss

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------

* lvt because a regular pair leaves the tail under 0.1 V at the slow corner
* with the inputs at vdd - 0.6 V
Xpair_p trimp inp srcp vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 nf=4 ad=4.35 as=4.35 pd=16.4 ps=16.4
Xpair_n trimn inn srcn vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 nf=4 ad=4.35 as=4.35 pd=16.4 ps=16.4

* About 200 ohm each, so gm*R is near 1. The poly corner moves against the
* mobility at every sign-off corner, which holds the trim step within 10 %.
Xdeg_p srcp tail vss sky130_fd_pr__res_high_po w=5.73 l=2.2
Xdeg_n srcn tail vss sky130_fd_pr__res_high_po w=5.73 l=2.2

* 20 units, 0.5 mA, so the DAC span stays under 0.45 of the tail
Xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=20 ad=12.2 as=12.2 pd=48.1 ps=48.1

* ------------------------------------------------------------------------------
* Active load
* ------------------------------------------------------------------------------

* lvt and wide, so the trim nodes sit near vdd - 0.8 V with 0.35 mA each (pair
* plus half the DAC). A regular pfet needs 1.3 V here.
Xload_p trimp trimn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=5.07 as=5.07 pd=19.5 ps=19.5
Xload_n trimn trimn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=5.07 as=5.07 pd=19.5 ps=19.5

* ------------------------------------------------------------------------------
* Second stage
* ------------------------------------------------------------------------------

* Ratioed to the load for 0.1 mA at balance, which keeps the systematic offset
* within a few millivolts. The diode sits on trimn, so trimp falls as inp rises
* and the firing edge is the hard pull-up of this device, not the 0.1 mA sink.
Xstage drive trimp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.74 as=1.74 pd=6.87 ps=6.87

* 4 units, 0.1 mA
Xstage_load drive vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.9 as=2.9 pd=11.4 ps=11.4

* ------------------------------------------------------------------------------
* Output buffer
* ------------------------------------------------------------------------------

* Skewed low, so that it trips early on the firing edge of drive
Xsharp_n sharp drive vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsharp_p sharp drive vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Edges near 110 ps into the TDC load at the slow corner (6/3 um gave 170 ps)
Xbuf_n out sharp vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
Xbuf_p out sharp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=2.18 as=2.18 pd=8.37 ps=8.37

* ------------------------------------------------------------------------------
* Wire-load estimates
* ------------------------------------------------------------------------------

Cwire_trimp trimp vss 5f
Cwire_trimn trimn vss 5f
Cwire_tail  tail  vss 5f
Cwire_drive drive vss 3f
Cwire_sharp sharp vss 2f
Cwire_out   out   vss 3f

.ends mastic_comparator
