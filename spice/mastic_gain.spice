* ------------------------------------------------------------------------------
* mastic_gain.spice   degenerated resistively loaded gain stage
* ------------------------------------------------------------------------------

.subckt mastic_gain inp inn outp outn vbn vbnc vdd vss

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

* 1.42 kohm at 0.35 mA sets the outputs 0.5 V below vdd. Every resistor of the
* stage is a chain of 2.905 um units, so that loads and degeneration share one
* interdigitated row. Six units in series come within 0.7 % of one l=23.7
* resistor, heads included.
xrd_p_1    vdd      rd_p_1   vss  sky130_fd_pr__res_high_po w=5.73 l=2.905
xrd_p_2    rd_p_1   rd_p_2   vss  sky130_fd_pr__res_high_po w=5.73 l=2.905
xrd_p_3    rd_p_2   rd_p_3   vss  sky130_fd_pr__res_high_po w=5.73 l=2.905
xrd_p_4    rd_p_3   rd_p_4   vss  sky130_fd_pr__res_high_po w=5.73 l=2.905
xrd_p_5    rd_p_4   rd_p_5   vss  sky130_fd_pr__res_high_po w=5.73 l=2.905
xrd_p_6    rd_p_5   outp     vss  sky130_fd_pr__res_high_po w=5.73 l=2.905

xrd_n_1    vdd      rd_n_1   vss  sky130_fd_pr__res_high_po w=5.73 l=2.905
xrd_n_2    rd_n_1   rd_n_2   vss  sky130_fd_pr__res_high_po w=5.73 l=2.905
xrd_n_3    rd_n_2   rd_n_3   vss  sky130_fd_pr__res_high_po w=5.73 l=2.905
xrd_n_4    rd_n_3   rd_n_4   vss  sky130_fd_pr__res_high_po w=5.73 l=2.905
xrd_n_5    rd_n_4   rd_n_5   vss  sky130_fd_pr__res_high_po w=5.73 l=2.905
xrd_n_6    rd_n_5   outn     vss  sky130_fd_pr__res_high_po w=5.73 l=2.905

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
* resistor would be dominated by its head mismatch. Five units in series come
* within 0.7 % of one l=19.8 resistor.
xrs_p1_1   src_p    rs_p1_1  vss  sky130_fd_pr__res_high_po w=5.73 l=2.905
xrs_p1_2   rs_p1_1  rs_p1_2  vss  sky130_fd_pr__res_high_po w=5.73 l=2.905
xrs_p1_3   rs_p1_2  rs_p1_3  vss  sky130_fd_pr__res_high_po w=5.73 l=2.905
xrs_p1_4   rs_p1_3  rs_p1_4  vss  sky130_fd_pr__res_high_po w=5.73 l=2.905
xrs_p1_5   rs_p1_4  tail     vss  sky130_fd_pr__res_high_po w=5.73 l=2.905

xrs_p2_1   src_p    rs_p2_1  vss  sky130_fd_pr__res_high_po w=5.73 l=2.905
xrs_p2_2   rs_p2_1  rs_p2_2  vss  sky130_fd_pr__res_high_po w=5.73 l=2.905
xrs_p2_3   rs_p2_2  rs_p2_3  vss  sky130_fd_pr__res_high_po w=5.73 l=2.905
xrs_p2_4   rs_p2_3  rs_p2_4  vss  sky130_fd_pr__res_high_po w=5.73 l=2.905
xrs_p2_5   rs_p2_4  tail     vss  sky130_fd_pr__res_high_po w=5.73 l=2.905

xrs_p3_1   src_p    rs_p3_1  vss  sky130_fd_pr__res_high_po w=5.73 l=2.905
xrs_p3_2   rs_p3_1  rs_p3_2  vss  sky130_fd_pr__res_high_po w=5.73 l=2.905
xrs_p3_3   rs_p3_2  rs_p3_3  vss  sky130_fd_pr__res_high_po w=5.73 l=2.905
xrs_p3_4   rs_p3_3  rs_p3_4  vss  sky130_fd_pr__res_high_po w=5.73 l=2.905
xrs_p3_5   rs_p3_4  tail     vss  sky130_fd_pr__res_high_po w=5.73 l=2.905

xrs_p4_1   src_p    rs_p4_1  vss  sky130_fd_pr__res_high_po w=5.73 l=2.905
xrs_p4_2   rs_p4_1  rs_p4_2  vss  sky130_fd_pr__res_high_po w=5.73 l=2.905
xrs_p4_3   rs_p4_2  rs_p4_3  vss  sky130_fd_pr__res_high_po w=5.73 l=2.905
xrs_p4_4   rs_p4_3  rs_p4_4  vss  sky130_fd_pr__res_high_po w=5.73 l=2.905
xrs_p4_5   rs_p4_4  tail     vss  sky130_fd_pr__res_high_po w=5.73 l=2.905

xrs_n1_1   src_n    rs_n1_1  vss  sky130_fd_pr__res_high_po w=5.73 l=2.905
xrs_n1_2   rs_n1_1  rs_n1_2  vss  sky130_fd_pr__res_high_po w=5.73 l=2.905
xrs_n1_3   rs_n1_2  rs_n1_3  vss  sky130_fd_pr__res_high_po w=5.73 l=2.905
xrs_n1_4   rs_n1_3  rs_n1_4  vss  sky130_fd_pr__res_high_po w=5.73 l=2.905
xrs_n1_5   rs_n1_4  tail     vss  sky130_fd_pr__res_high_po w=5.73 l=2.905

xrs_n2_1   src_n    rs_n2_1  vss  sky130_fd_pr__res_high_po w=5.73 l=2.905
xrs_n2_2   rs_n2_1  rs_n2_2  vss  sky130_fd_pr__res_high_po w=5.73 l=2.905
xrs_n2_3   rs_n2_2  rs_n2_3  vss  sky130_fd_pr__res_high_po w=5.73 l=2.905
xrs_n2_4   rs_n2_3  rs_n2_4  vss  sky130_fd_pr__res_high_po w=5.73 l=2.905
xrs_n2_5   rs_n2_4  tail     vss  sky130_fd_pr__res_high_po w=5.73 l=2.905

xrs_n3_1   src_n    rs_n3_1  vss  sky130_fd_pr__res_high_po w=5.73 l=2.905
xrs_n3_2   rs_n3_1  rs_n3_2  vss  sky130_fd_pr__res_high_po w=5.73 l=2.905
xrs_n3_3   rs_n3_2  rs_n3_3  vss  sky130_fd_pr__res_high_po w=5.73 l=2.905
xrs_n3_4   rs_n3_3  rs_n3_4  vss  sky130_fd_pr__res_high_po w=5.73 l=2.905
xrs_n3_5   rs_n3_4  tail     vss  sky130_fd_pr__res_high_po w=5.73 l=2.905

xrs_n4_1   src_n    rs_n4_1  vss  sky130_fd_pr__res_high_po w=5.73 l=2.905
xrs_n4_2   rs_n4_1  rs_n4_2  vss  sky130_fd_pr__res_high_po w=5.73 l=2.905
xrs_n4_3   rs_n4_2  rs_n4_3  vss  sky130_fd_pr__res_high_po w=5.73 l=2.905
xrs_n4_4   rs_n4_3  rs_n4_4  vss  sky130_fd_pr__res_high_po w=5.73 l=2.905
xrs_n4_5   rs_n4_4  tail     vss  sky130_fd_pr__res_high_po w=5.73 l=2.905

* ------------------------------------------------------------------------------
* Tail
* ------------------------------------------------------------------------------

* 28 units of 25 uA, 0.7 mA
xtail_cas  tail      vbnc  tail_mid  vss  sky130_fd_pr__nfet_01v8 w=112 l=0.5 nf=28 ad=16.8 as=16.8 pd=66.4 ps=66.4
xtail      tail_mid  vbn   vss       vss  sky130_fd_pr__nfet_01v8 w=112 l=1   nf=28 ad=16.8 as=16.8 pd=66.4 ps=66.4

.ends mastic_gain
