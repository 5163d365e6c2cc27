* ------------------------------------------------------------------------------
* mastic_bias.spice   cascoded mirror and input replica bias
* ------------------------------------------------------------------------------

.subckt mastic_bias iref sleep itp vg vbn vbnc vbd vbdc vdd vss

* ------------------------------------------------------------------------------
* Reference from iref
* ------------------------------------------------------------------------------

* two cascoded tail units for the 50 uA reference
xref_cas   iref        vbnc        ref_mid     vss         sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.74 as=1.74 pd=6.87 ps=6.87
xref       ref_mid     iref        vss         vss         sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.74 as=1.74 pd=6.87 ps=6.87

* One unit loads the pfet diode with 25 uA. It has no cascode on purpose: a
* cascode gated by vbnc closed a loop through the pfet mirror that held every
* current at zero after a supply ramp. The unit runs about 4 % high from its
* larger drain voltage.
xsink      vbp         iref        vss         vss         sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Pfet mirror, 5 uA a finger
* ------------------------------------------------------------------------------

* l=1 keeps the copies within a few percent from 0.4 to 1.1 V across them
xpref      vbp         vbp         vdd         vdd         sky130_fd_pr__pfet_01v8 w=30 l=1 nf=5 ad=5.22 as=5.22 pd=19.7 ps=19.7
xpvbn      vbn         vbp         vdd         vdd         sky130_fd_pr__pfet_01v8 w=30 l=1 nf=5 ad=5.22 as=5.22 pd=19.7 ps=19.7
xpvbnc     vbnc        vbp         vdd         vdd         sky130_fd_pr__pfet_01v8 w=30 l=1 nf=5 ad=5.22 as=5.22 pd=19.7 ps=19.7
xpreplica  vg          vbp_rep     vdd         vdd         sky130_fd_pr__pfet_01v8 w=180 l=1 nf=30 ad=27.0 as=27.0 pd=102 ps=102
xpvbd      vbd         vbp         vdd         vdd         sky130_fd_pr__pfet_01v8 w=12 l=1 nf=2 ad=2.61 as=2.61 pd=9.87 ps=9.87
xpvbdc     vbdc        vbp         vdd         vdd         sky130_fd_pr__pfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6

* test-pulse reference, 25 uA out of the block
xpitp      itp         vbp         vdd         vdd         sky130_fd_pr__pfet_01v8 w=30 l=1 nf=5 ad=5.22 as=5.22 pd=19.7 ps=19.7

* The replica gate is filtered below 1 MHz because the mirror noise, six times
* over, would otherwise reach vg and the signal cells. The capacitor is a pfet
* in its own well so that the gate follows vdd.
xrrep_filt vbp         vbp_rep     vss                     sky130_fd_pr__res_high_po w=0.35 l=100
xcrep_filt vdd         vbp_rep     vdd         vdd         sky130_fd_pr__pfet_01v8 w=70 l=17 nf=10 ad=11.2 as=11.2 pd=41.7 ps=41.7

* ------------------------------------------------------------------------------
* Tail mirror gates
* ------------------------------------------------------------------------------

* vbn diode, one cascoded unit at 25 uA
xvbn_cas   vbn         vbnc        vbn_mid     vss         sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvbn       vbn_mid     vbn         vss         vss         sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Narrow diode at 25 uA, so vbnc rises with the unit's overdrive and the vbn
* device keeps its saturation voltage plus 50 mV hot and cold.
xvbnc      vbnc        vbnc        vss         vss         sky130_fd_pr__nfet_01v8 w=1 l=1.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* DAC unit gates
* ------------------------------------------------------------------------------

* vbd diode, ten cascoded units at 1 uA
xvbd_cas   vbd         vbdc        vbd_mid     vss         sky130_fd_pr__nfet_01v8 w=10 l=1 nf=10 ad=1.59 as=1.59 pd=8.69 ps=8.69
xvbd       vbd_mid     vbd         vss         vss         sky130_fd_pr__nfet_01v8 w=10 l=4 nf=10 ad=1.59 as=1.59 pd=8.69 ps=8.69

* long diode at 1 uA a finger, for the same reason as xvbnc
xvbdc      vbdc        vbdc        vss         vss         sky130_fd_pr__nfet_01v8 w=5 l=20 nf=5 ad=0.87 as=0.87 pd=4.74 ps=4.74

* ------------------------------------------------------------------------------
* Input cell replica
* ------------------------------------------------------------------------------

* same device and shunt as one mastic_input cell, carrying 150 uA
xreplica   vg          vg          replica_src vss         sky130_fd_pr__nfet_01v8 w=14 l=0.35 nf=2 ad=3.05 as=3.05 pd=11.4 ps=11.4
xrreplica  replica_src vss         vss                     sky130_fd_pr__res_high_po w=5.73 l=27

* The shunt is bypassed so that vg recovers from a pulse kick through 1/gm
* rather than through RS_u. A 200 mV pulse then leaves 0.6 % of its kick
* after 30 ns, against about 1 % without the bypass. It is drawn as twelve
* 25 um MIM units, 15.2 pF in all.
xcsrc1     replica_src vss                                 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcsrc2     replica_src vss                                 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcsrc3     replica_src vss                                 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcsrc4     replica_src vss                                 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcsrc5     replica_src vss                                 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcsrc6     replica_src vss                                 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcsrc7     replica_src vss                                 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcsrc8     replica_src vss                                 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcsrc9     replica_src vss                                 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcsrc10    replica_src vss                                 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcsrc11    replica_src vss                                 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcsrc12    replica_src vss                                 sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* Nine cells of 27.5 fF gate make 0.25 pF. The eight 25 x 16 um units make
* 6.5 pF, 26 times that, and 23 times at the low MIM corner.
xcvg1      vg          vss                                 sky130_fd_pr__cap_mim_m3_1 w=25 l=16
xcvg2      vg          vss                                 sky130_fd_pr__cap_mim_m3_1 w=25 l=16
xcvg3      vg          vss                                 sky130_fd_pr__cap_mim_m3_1 w=25 l=16
xcvg4      vg          vss                                 sky130_fd_pr__cap_mim_m3_1 w=25 l=16
xcvg5      vg          vss                                 sky130_fd_pr__cap_mim_m3_1 w=25 l=16
xcvg6      vg          vss                                 sky130_fd_pr__cap_mim_m3_1 w=25 l=16
xcvg7      vg          vss                                 sky130_fd_pr__cap_mim_m3_1 w=25 l=16
xcvg8      vg          vss                                 sky130_fd_pr__cap_mim_m3_1 w=25 l=16

* ------------------------------------------------------------------------------
* Standby
* ------------------------------------------------------------------------------

* sleep pulls every nfet gate line and iref to vss and both pfet gate lines
* to vdd, so that no node floats and every mirror is off. The switches need
* no speed, because on the fall of sleep they only let go. The wake-up is set
* by the replica filter, whose capacitor restarts from 0 V, so vg is within
* 1 % 4.3 us after the fall at tt and the tail lines within 1.1 us.
* l=0.5 keeps their leakage far under a nanoampere on the bias lines.
xsleep_n   wake        sleep       vss         vss         sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsleep_p   wake        sleep       vdd         vdd         sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

xoff_vbp   vbp         wake        vdd         vdd         sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff_rep   vbp_rep     wake        vdd         vdd         sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

xoff_iref  iref        sleep       vss         vss         sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_vg    vg          sleep       vss         vss         sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_vbn   vbn         sleep       vss         vss         sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_vbnc  vbnc        sleep       vss         vss         sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_vbd   vbd         sleep       vss         vss         sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_vbdc  vbdc        sleep       vss         vss         sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends mastic_bias
