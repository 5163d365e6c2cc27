* ------------------------------------------------------------------------------
* mastic_trim_dac.spice   7-bit steered current trim DAC
* ------------------------------------------------------------------------------

.subckt mastic_trim_dac code6 code5 code4 code3 code2 code1 code0 trimp trimn vbd vbdc vdd vss

* ------------------------------------------------------------------------------
* Bit cells
* ------------------------------------------------------------------------------

* Each bit carries one unit more than its weight, and a one-unit twin steers
* one unit to the other side. The kit scales its corner threshold shift by the
* total device width, so every device is off by about the same current whatever
* its size. The twin cancels that error within the bit, which otherwise moves
* the carry steps by 20 % at ss and ff.
* Switches are sized for the bit current at minimum length, and the inverters
* are minimum size because the code pins are static.

* Bit 0, weight 1
Xsource0 sink0 vbd vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.435 as=0.435 pd=2.37 ps=2.37
Xcascode0 steer0 vbdc sink0 vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2 ad=0.435 as=0.435 pd=2.37 ps=2.37
Xswitch_p0 trimp bar0 steer0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xswitch_n0 trimn bit0 steer0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtwin_source0 twin_sink0 vbd vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtwin_cascode0 twin_steer0 vbdc twin_sink0 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtwin_switch_p0 trimp bit0 twin_steer0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtwin_switch_n0 trimn bar0 twin_steer0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xbar_n0 bar0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xbar_p0 bar0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xbit_n0 bit0 bar0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xbit_p0 bit0 bar0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Bit 1, weight 2
Xsource1 sink1 vbd vss vss sky130_fd_pr__nfet_01v8 w=3 l=4 nf=3 ad=0.58 as=0.58 pd=3.16 ps=3.16
Xcascode1 steer1 vbdc sink1 vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=3 ad=0.58 as=0.58 pd=3.16 ps=3.16
Xswitch_p1 trimp bar1 steer1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xswitch_n1 trimn bit1 steer1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtwin_source1 twin_sink1 vbd vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtwin_cascode1 twin_steer1 vbdc twin_sink1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtwin_switch_p1 trimp bit1 twin_steer1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtwin_switch_n1 trimn bar1 twin_steer1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xbar_n1 bar1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xbar_p1 bar1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xbit_n1 bit1 bar1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xbit_p1 bit1 bar1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Bit 2, weight 4
Xsource2 sink2 vbd vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=5 ad=0.87 as=0.87 pd=4.74 ps=4.74
Xcascode2 steer2 vbdc sink2 vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=5 ad=0.87 as=0.87 pd=4.74 ps=4.74
Xswitch_p2 trimp bar2 steer2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xswitch_n2 trimn bit2 steer2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtwin_source2 twin_sink2 vbd vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtwin_cascode2 twin_steer2 vbdc twin_sink2 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtwin_switch_p2 trimp bit2 twin_steer2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtwin_switch_n2 trimn bar2 twin_steer2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xbar_n2 bar2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xbar_p2 bar2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xbit_n2 bit2 bar2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xbit_p2 bit2 bar2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Bit 3, weight 8
Xsource3 sink3 vbd vss vss sky130_fd_pr__nfet_01v8 w=9 l=4 nf=9 ad=1.45 as=1.45 pd=7.9 ps=7.9
Xcascode3 steer3 vbdc sink3 vss sky130_fd_pr__nfet_01v8 w=9 l=1 nf=9 ad=1.45 as=1.45 pd=7.9 ps=7.9
Xswitch_p3 trimp bar3 steer3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xswitch_n3 trimn bit3 steer3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtwin_source3 twin_sink3 vbd vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtwin_cascode3 twin_steer3 vbdc twin_sink3 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtwin_switch_p3 trimp bit3 twin_steer3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtwin_switch_n3 trimn bar3 twin_steer3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xbar_n3 bar3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xbar_p3 bar3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xbit_n3 bit3 bar3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xbit_p3 bit3 bar3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Bit 4, weight 16
Xsource4 sink4 vbd vss vss sky130_fd_pr__nfet_01v8 w=17 l=4 nf=17 ad=2.61 as=2.61 pd=14.2 ps=14.2
Xcascode4 steer4 vbdc sink4 vss sky130_fd_pr__nfet_01v8 w=17 l=1 nf=17 ad=2.61 as=2.61 pd=14.2 ps=14.2
Xswitch_p4 trimp bar4 steer4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xswitch_n4 trimn bit4 steer4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xtwin_source4 twin_sink4 vbd vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtwin_cascode4 twin_steer4 vbdc twin_sink4 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtwin_switch_p4 trimp bit4 twin_steer4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtwin_switch_n4 trimn bar4 twin_steer4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xbar_n4 bar4 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xbar_p4 bar4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xbit_n4 bit4 bar4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xbit_p4 bit4 bar4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Bit 5, weight 32
Xsource5 sink5 vbd vss vss sky130_fd_pr__nfet_01v8 w=33 l=4 nf=33 ad=4.93 as=4.93 pd=26.9 ps=26.9
Xcascode5 steer5 vbdc sink5 vss sky130_fd_pr__nfet_01v8 w=33 l=1 nf=33 ad=4.93 as=4.93 pd=26.9 ps=26.9
Xswitch_p5 trimp bar5 steer5 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xswitch_n5 trimn bit5 steer5 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xtwin_source5 twin_sink5 vbd vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtwin_cascode5 twin_steer5 vbdc twin_sink5 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtwin_switch_p5 trimp bit5 twin_steer5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtwin_switch_n5 trimn bar5 twin_steer5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xbar_n5 bar5 code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xbar_p5 bar5 code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xbit_n5 bit5 bar5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xbit_p5 bit5 bar5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Bit 6, weight 64
Xsource6 sink6 vbd vss vss sky130_fd_pr__nfet_01v8 w=65 l=4 nf=65 ad=9.57 as=9.57 pd=52.1 ps=52.1
Xcascode6 steer6 vbdc sink6 vss sky130_fd_pr__nfet_01v8 w=65 l=1 nf=65 ad=9.57 as=9.57 pd=52.1 ps=52.1
Xswitch_p6 trimp bar6 steer6 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.974 as=0.974 pd=7.3 ps=7.3
Xswitch_n6 trimn bit6 steer6 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.974 as=0.974 pd=7.3 ps=7.3
Xtwin_source6 twin_sink6 vbd vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtwin_cascode6 twin_steer6 vbdc twin_sink6 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtwin_switch_p6 trimp bit6 twin_steer6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xtwin_switch_n6 trimn bar6 twin_steer6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xbar_n6 bar6 code6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xbar_p6 bar6 code6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xbit_n6 bit6 bar6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xbit_p6 bit6 bar6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Zero placement
* ------------------------------------------------------------------------------

* 59 units into trimn put the zero threshold at code 34. The switch is held on
* so that trimn sees a small drain, as it does from every bit.
Xsource_zero sink_zero vbd vss vss sky130_fd_pr__nfet_01v8 w=59 l=4 nf=59 ad=8.7 as=8.7 pd=47.4 ps=47.4
Xcascode_zero steer_zero vbdc sink_zero vss sky130_fd_pr__nfet_01v8 w=59 l=1 nf=59 ad=8.7 as=8.7 pd=47.4 ps=47.4
Xswitch_zero trimn vdd steer_zero vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.974 as=0.974 pd=7.3 ps=7.3

.ends mastic_trim_dac
