* ------------------------------------------------------------------------------
* mastic_comparator.spice   continuous-time leading-edge comparator
* ------------------------------------------------------------------------------

.subckt mastic_comparator inp inn out trimp trimn sleep vbn vdd vss

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------

* lvt because a regular pair leaves the tail under 0.1 V at the slow corner
* with the inputs at vdd - 0.6 V. The short channel halves the gate load on
* the 1.4 kohm source, which sets the lag on a large pulse far from the trip.
Xpair_p trimp inp srcp vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.25 nf=4 ad=4.35 as=4.35 pd=16.4 ps=16.4
Xpair_n trimn inn srcn vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.25 nf=4 ad=4.35 as=4.35 pd=16.4 ps=16.4

* About 230 ohm each, so gm*R is near 1 and the trim step sits near 1.18 mV.
* The poly corner moves against the mobility, which holds the step within 4 %.
Xdeg_p srcp tail vss sky130_fd_pr__res_high_po w=5.73 l=2.8
Xdeg_n srcn tail vss sky130_fd_pr__res_high_po w=5.73 l=2.8

* 20 units, 0.5 mA, so the DAC span stays under 0.45 of the tail
Xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=20 ad=12.2 as=12.2 pd=48.1 ps=48.1

* ------------------------------------------------------------------------------
* Active load
* ------------------------------------------------------------------------------

* lvt and wide, so the trim nodes sit near vdd - 0.8 V with 0.35 mA each (pair
* plus half the DAC). A regular pfet needs 1.3 V here.
Xload_p trimp trimn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=5.07 as=5.07 pd=19.5 ps=19.5
Xload_n trimn trimn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=6 ad=5.07 as=5.07 pd=19.5 ps=19.5

* About 6.9 kohm across the trim nodes bounds the first stage's gain near 3.9
* (3.6 at slow_hot). trimp then sits about 5 mV from its trip level one step
* away and 0.2 V at 40 steps, so it returns within the pulse. A larger value
* raises the gain, the lag on pulses far from the trip and the lag of the
* drawn trim nodes (about 40 fF each), which lifts the line threshold per
* count at slow_hot; 13 kohm gave 1.75 mV against 1.7. A smaller one raises
* the second stage's share of the offset.
Xbridge trimp trimn vss sky130_fd_pr__res_high_po w=0.35 l=6

* ------------------------------------------------------------------------------
* Second stage
* ------------------------------------------------------------------------------

* Ratioed to the load for 0.1 mA at balance. The diode sits on trimn, so trimp
* falls as inp rises and the firing edge is the pull-up of this device.
Xstage drive trimp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.74 as=1.74 pd=6.87 ps=6.87

* 4 units, 0.1 mA
Xstage_load drive vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.9 as=2.9 pd=11.4 ps=11.4

* ------------------------------------------------------------------------------
* Output buffer
* ------------------------------------------------------------------------------

* The first inverter is lvt because a regular one at 1.62 V and -30 C trips
* with both devices below threshold. Its feedback resistor (about 80 kohm)
* holds drive at the inverter's own threshold near the trip, so drive no
* longer slews from ground. It is drawn in two halves with the standby switch
* between them.
Xsharp_n sharp drive vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsharp_p sharp drive vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfeedback_drive drive feedback_drive vss sky130_fd_pr__res_high_po w=0.35 l=40
Xfeedback_sharp feedback_sharp sharp vss sky130_fd_pr__res_high_po w=0.35 l=40

* Far from the trip the 0.1 mA sink exceeds what the feedback resistor can
* carry. This diode then feeds drive from sharp and clamps it 0.2 to 0.4 V
* under the threshold instead of at ground.
Xclamp clamp_drain sharp drive vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Small and skewed low (lvt nfet), so the swing of sharp about the first
* threshold draws little crowbar current and trips it early
Xsquare_n square sharp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsquare_p square sharp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Taper to the output inverter
Xedge_n edge square vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xedge_p edge square vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Edges near 110 ps into the TDC load at the slow corner (6/3 um gave 170 ps)
Xbuf_n out edge vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
Xbuf_p out edge vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=2.18 as=2.18 pd=8.37 ps=8.37

* ------------------------------------------------------------------------------
* Standby
* ------------------------------------------------------------------------------

* With the tail off, drive and sharp would settle together at the first
* inverter's threshold through the feedback resistor and the clamp, and that
* inverter would conduct about 0.2 mA. sleep opens both paths and pulls drive
* to vss, so out falls through its own chain.
* The feedback switch is a transmission gate between the resistor's halves,
* where its capacitance is hidden behind 40 kohm. That node moves from 0.75 V
* at the trip to 1.0 V at the clamped idle point, where an nfet alone would
* add tens of kohm at the slow corners and pull the idle point down, so the
* lvt pfet takes over there. At sharp the switch would add 17 ps to the delay
* of a 120 mV pulse at tt.
Xfeedback_switch_n feedback_drive wake feedback_sharp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfeedback_switch_p feedback_drive sleep feedback_sharp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The clamp carries up to 75 uA with sharp above 1.4 V, so a pfet on its drain
* side drops 0.15 V at tt and 0.35 V at the slow corner, and the clamp keeps
* 0.5 V over its saturation voltage. Minimum length, because its channel
* hangs on sharp.
Xclamp_switch clamp_drain sleep sharp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* drawn in the clamp's strip, so lvt like it
Xdrive_off drive sleep vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sleep inverter, static
Xwake_n wake sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xwake_p wake sleep vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

.ends mastic_comparator
