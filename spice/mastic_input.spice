* ------------------------------------------------------------------------------
* mastic_input.spice   common-gate 50 ohm input stage
* ------------------------------------------------------------------------------

.subckt mastic_input in cg_sig cg_ref vg vdd vss

* ------------------------------------------------------------------------------
* Signal cells
* ------------------------------------------------------------------------------

* Each cell carries 150 uA. Eight 1.6 kohm shunts and eight devices of about
* 1.9 mS (gm plus gmb) make 50 ohm, and 1.06 kohm loads give a gain of 2.
* The wide poly holds the baseline offset near 0.9 mV rms at cg_ref.
xsig1      cg_sig    vg        in        vss       sky130_fd_pr__nfet_01v8 w=14 l=0.35 nf=2 ad=3.05 as=3.05 pd=11.4 ps=11.4
xrs_sig1   in        vss       vss                 sky130_fd_pr__res_high_po w=5.73 l=27
xrd_sig1   vdd       cg_sig    vss                 sky130_fd_pr__res_high_po w=5.73 l=17.5

xsig2      cg_sig    vg        in        vss       sky130_fd_pr__nfet_01v8 w=14 l=0.35 nf=2 ad=3.05 as=3.05 pd=11.4 ps=11.4
xrs_sig2   in        vss       vss                 sky130_fd_pr__res_high_po w=5.73 l=27
xrd_sig2   vdd       cg_sig    vss                 sky130_fd_pr__res_high_po w=5.73 l=17.5

xsig3      cg_sig    vg        in        vss       sky130_fd_pr__nfet_01v8 w=14 l=0.35 nf=2 ad=3.05 as=3.05 pd=11.4 ps=11.4
xrs_sig3   in        vss       vss                 sky130_fd_pr__res_high_po w=5.73 l=27
xrd_sig3   vdd       cg_sig    vss                 sky130_fd_pr__res_high_po w=5.73 l=17.5

xsig4      cg_sig    vg        in        vss       sky130_fd_pr__nfet_01v8 w=14 l=0.35 nf=2 ad=3.05 as=3.05 pd=11.4 ps=11.4
xrs_sig4   in        vss       vss                 sky130_fd_pr__res_high_po w=5.73 l=27
xrd_sig4   vdd       cg_sig    vss                 sky130_fd_pr__res_high_po w=5.73 l=17.5

xsig5      cg_sig    vg        in        vss       sky130_fd_pr__nfet_01v8 w=14 l=0.35 nf=2 ad=3.05 as=3.05 pd=11.4 ps=11.4
xrs_sig5   in        vss       vss                 sky130_fd_pr__res_high_po w=5.73 l=27
xrd_sig5   vdd       cg_sig    vss                 sky130_fd_pr__res_high_po w=5.73 l=17.5

xsig6      cg_sig    vg        in        vss       sky130_fd_pr__nfet_01v8 w=14 l=0.35 nf=2 ad=3.05 as=3.05 pd=11.4 ps=11.4
xrs_sig6   in        vss       vss                 sky130_fd_pr__res_high_po w=5.73 l=27
xrd_sig6   vdd       cg_sig    vss                 sky130_fd_pr__res_high_po w=5.73 l=17.5

xsig7      cg_sig    vg        in        vss       sky130_fd_pr__nfet_01v8 w=14 l=0.35 nf=2 ad=3.05 as=3.05 pd=11.4 ps=11.4
xrs_sig7   in        vss       vss                 sky130_fd_pr__res_high_po w=5.73 l=27
xrd_sig7   vdd       cg_sig    vss                 sky130_fd_pr__res_high_po w=5.73 l=17.5

xsig8      cg_sig    vg        in        vss       sky130_fd_pr__nfet_01v8 w=14 l=0.35 nf=2 ad=3.05 as=3.05 pd=11.4 ps=11.4
xrs_sig8   in        vss       vss                 sky130_fd_pr__res_high_po w=5.73 l=27
xrd_sig8   vdd       cg_sig    vss                 sky130_fd_pr__res_high_po w=5.73 l=17.5

* ------------------------------------------------------------------------------
* Baseline cell
* ------------------------------------------------------------------------------

xbase      cg_ref    vg        base_src  vss       sky130_fd_pr__nfet_01v8 w=14 l=0.35 nf=2 ad=3.05 as=3.05 pd=11.4 ps=11.4
xrs_base   base_src  vss       vss                 sky130_fd_pr__res_high_po w=5.73 l=27
xrd_base   vdd       cg_ref    vss                 sky130_fd_pr__res_high_po w=5.73 l=17.5

* The filter is taken to vdd, so cg_ref follows supply steps as cg_sig does.
* 20 pF on 1.06 kohm puts its corner at 7.5 MHz.
xcref1     cg_ref    vdd                           sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcref2     cg_ref    vdd                           sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcref3     cg_ref    vdd                           sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcref4     cg_ref    vdd                           sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* ------------------------------------------------------------------------------
* Wire-load estimates
* ------------------------------------------------------------------------------

cw_in      in       vss  60f
cw_cg_sig  cg_sig   vss  30f
cw_cg_ref  cg_ref   vss  20f
cw_vg      vg       vss  30f
cw_base    base_src vss  5f

.ends mastic_input
