* ------------------------------------------------------------------------------
* mastic_gain.spice   degenerated resistively loaded gain stage
* ------------------------------------------------------------------------------

.subckt mastic_gain inp inn outp outn vbn vbnc vdd vss

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

* 1.42 kohm at 0.35 mA sets the outputs 0.5 V below vdd
xrd_p      vdd   outp  vss  sky130_fd_pr__res_high_po w=5.73 l=23.7
xrd_n      vdd   outn  vss  sky130_fd_pr__res_high_po w=5.73 l=23.7

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------

* outp is the drain of the inp device, so the stage inverts
* 96/0.5 brings 1/gm near 200 ohm, below the 300 ohm degeneration
xpair_p    outp  inp   src_p  vss  sky130_fd_pr__nfet_01v8 w=96 l=0.5 nf=16 ad=14.8 as=14.8 pd=55.9 ps=55.9
xpair_n    outn  inn   src_n  vss  sky130_fd_pr__nfet_01v8 w=96 l=0.5 nf=16 ad=14.8 as=14.8 pd=55.9 ps=55.9

* ------------------------------------------------------------------------------
* Source degeneration
* ------------------------------------------------------------------------------

* Four 1.2 kohm resistors in parallel make each 300 ohm side. A single short
* resistor would be dominated by its head mismatch.
xrs_p1     src_p  tail  vss  sky130_fd_pr__res_high_po w=5.73 l=19.8
xrs_p2     src_p  tail  vss  sky130_fd_pr__res_high_po w=5.73 l=19.8
xrs_p3     src_p  tail  vss  sky130_fd_pr__res_high_po w=5.73 l=19.8
xrs_p4     src_p  tail  vss  sky130_fd_pr__res_high_po w=5.73 l=19.8
xrs_n1     src_n  tail  vss  sky130_fd_pr__res_high_po w=5.73 l=19.8
xrs_n2     src_n  tail  vss  sky130_fd_pr__res_high_po w=5.73 l=19.8
xrs_n3     src_n  tail  vss  sky130_fd_pr__res_high_po w=5.73 l=19.8
xrs_n4     src_n  tail  vss  sky130_fd_pr__res_high_po w=5.73 l=19.8

* ------------------------------------------------------------------------------
* Tail
* ------------------------------------------------------------------------------

* 28 units of 25 uA, 0.7 mA
xtail_cas  tail      vbnc  tail_mid  vss  sky130_fd_pr__nfet_01v8 w=112 l=0.5 nf=28 ad=16.8 as=16.8 pd=66.4 ps=66.4
xtail      tail_mid  vbn   vss       vss  sky130_fd_pr__nfet_01v8 w=112 l=1   nf=28 ad=16.8 as=16.8 pd=66.4 ps=66.4

* ------------------------------------------------------------------------------
* Wire-load estimates
* ------------------------------------------------------------------------------

cw_outp      outp      vss  10f
cw_outn      outn      vss  10f
cw_src_p     src_p     vss  5f
cw_src_n     src_n     vss  5f
cw_tail      tail      vss  5f
cw_tail_mid  tail_mid  vss  5f

.ends mastic_gain
