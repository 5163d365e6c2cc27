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
* Shunts and loads are 8.13 um units of one drawing, three and two in series.
* With the contact heads, three units come within 0.4 % of one 27 um body and
* two within 0.4 % of one 17.5 um body from -30 to 70 C.

xsig1      cg_sig    vg        in        vss       sky130_fd_pr__nfet_01v8 w=14 l=0.35 nf=2 ad=3.05 as=3.05 pd=11.4 ps=11.4
xrs_sig1a  in        rs_sig1_a vss                 sky130_fd_pr__res_high_po w=5.73 l=8.13
xrs_sig1b  rs_sig1_a rs_sig1_b vss                 sky130_fd_pr__res_high_po w=5.73 l=8.13
xrs_sig1c  rs_sig1_b vss       vss                 sky130_fd_pr__res_high_po w=5.73 l=8.13
xrd_sig1a  vdd       rd_sig1_a vss                 sky130_fd_pr__res_high_po w=5.73 l=8.13
xrd_sig1b  rd_sig1_a cg_sig    vss                 sky130_fd_pr__res_high_po w=5.73 l=8.13

xsig2      cg_sig    vg        in        vss       sky130_fd_pr__nfet_01v8 w=14 l=0.35 nf=2 ad=3.05 as=3.05 pd=11.4 ps=11.4
xrs_sig2a  in        rs_sig2_a vss                 sky130_fd_pr__res_high_po w=5.73 l=8.13
xrs_sig2b  rs_sig2_a rs_sig2_b vss                 sky130_fd_pr__res_high_po w=5.73 l=8.13
xrs_sig2c  rs_sig2_b vss       vss                 sky130_fd_pr__res_high_po w=5.73 l=8.13
xrd_sig2a  vdd       rd_sig2_a vss                 sky130_fd_pr__res_high_po w=5.73 l=8.13
xrd_sig2b  rd_sig2_a cg_sig    vss                 sky130_fd_pr__res_high_po w=5.73 l=8.13

xsig3      cg_sig    vg        in        vss       sky130_fd_pr__nfet_01v8 w=14 l=0.35 nf=2 ad=3.05 as=3.05 pd=11.4 ps=11.4
xrs_sig3a  in        rs_sig3_a vss                 sky130_fd_pr__res_high_po w=5.73 l=8.13
xrs_sig3b  rs_sig3_a rs_sig3_b vss                 sky130_fd_pr__res_high_po w=5.73 l=8.13
xrs_sig3c  rs_sig3_b vss       vss                 sky130_fd_pr__res_high_po w=5.73 l=8.13
xrd_sig3a  vdd       rd_sig3_a vss                 sky130_fd_pr__res_high_po w=5.73 l=8.13
xrd_sig3b  rd_sig3_a cg_sig    vss                 sky130_fd_pr__res_high_po w=5.73 l=8.13

xsig4      cg_sig    vg        in        vss       sky130_fd_pr__nfet_01v8 w=14 l=0.35 nf=2 ad=3.05 as=3.05 pd=11.4 ps=11.4
xrs_sig4a  in        rs_sig4_a vss                 sky130_fd_pr__res_high_po w=5.73 l=8.13
xrs_sig4b  rs_sig4_a rs_sig4_b vss                 sky130_fd_pr__res_high_po w=5.73 l=8.13
xrs_sig4c  rs_sig4_b vss       vss                 sky130_fd_pr__res_high_po w=5.73 l=8.13
xrd_sig4a  vdd       rd_sig4_a vss                 sky130_fd_pr__res_high_po w=5.73 l=8.13
xrd_sig4b  rd_sig4_a cg_sig    vss                 sky130_fd_pr__res_high_po w=5.73 l=8.13

xsig5      cg_sig    vg        in        vss       sky130_fd_pr__nfet_01v8 w=14 l=0.35 nf=2 ad=3.05 as=3.05 pd=11.4 ps=11.4
xrs_sig5a  in        rs_sig5_a vss                 sky130_fd_pr__res_high_po w=5.73 l=8.13
xrs_sig5b  rs_sig5_a rs_sig5_b vss                 sky130_fd_pr__res_high_po w=5.73 l=8.13
xrs_sig5c  rs_sig5_b vss       vss                 sky130_fd_pr__res_high_po w=5.73 l=8.13
xrd_sig5a  vdd       rd_sig5_a vss                 sky130_fd_pr__res_high_po w=5.73 l=8.13
xrd_sig5b  rd_sig5_a cg_sig    vss                 sky130_fd_pr__res_high_po w=5.73 l=8.13

xsig6      cg_sig    vg        in        vss       sky130_fd_pr__nfet_01v8 w=14 l=0.35 nf=2 ad=3.05 as=3.05 pd=11.4 ps=11.4
xrs_sig6a  in        rs_sig6_a vss                 sky130_fd_pr__res_high_po w=5.73 l=8.13
xrs_sig6b  rs_sig6_a rs_sig6_b vss                 sky130_fd_pr__res_high_po w=5.73 l=8.13
xrs_sig6c  rs_sig6_b vss       vss                 sky130_fd_pr__res_high_po w=5.73 l=8.13
xrd_sig6a  vdd       rd_sig6_a vss                 sky130_fd_pr__res_high_po w=5.73 l=8.13
xrd_sig6b  rd_sig6_a cg_sig    vss                 sky130_fd_pr__res_high_po w=5.73 l=8.13

xsig7      cg_sig    vg        in        vss       sky130_fd_pr__nfet_01v8 w=14 l=0.35 nf=2 ad=3.05 as=3.05 pd=11.4 ps=11.4
xrs_sig7a  in        rs_sig7_a vss                 sky130_fd_pr__res_high_po w=5.73 l=8.13
xrs_sig7b  rs_sig7_a rs_sig7_b vss                 sky130_fd_pr__res_high_po w=5.73 l=8.13
xrs_sig7c  rs_sig7_b vss       vss                 sky130_fd_pr__res_high_po w=5.73 l=8.13
xrd_sig7a  vdd       rd_sig7_a vss                 sky130_fd_pr__res_high_po w=5.73 l=8.13
xrd_sig7b  rd_sig7_a cg_sig    vss                 sky130_fd_pr__res_high_po w=5.73 l=8.13

xsig8      cg_sig    vg        in        vss       sky130_fd_pr__nfet_01v8 w=14 l=0.35 nf=2 ad=3.05 as=3.05 pd=11.4 ps=11.4
xrs_sig8a  in        rs_sig8_a vss                 sky130_fd_pr__res_high_po w=5.73 l=8.13
xrs_sig8b  rs_sig8_a rs_sig8_b vss                 sky130_fd_pr__res_high_po w=5.73 l=8.13
xrs_sig8c  rs_sig8_b vss       vss                 sky130_fd_pr__res_high_po w=5.73 l=8.13
xrd_sig8a  vdd       rd_sig8_a vss                 sky130_fd_pr__res_high_po w=5.73 l=8.13
xrd_sig8b  rd_sig8_a cg_sig    vss                 sky130_fd_pr__res_high_po w=5.73 l=8.13

* ------------------------------------------------------------------------------
* Baseline cell
* ------------------------------------------------------------------------------

xbase      cg_ref    vg        base_src  vss       sky130_fd_pr__nfet_01v8 w=14 l=0.35 nf=2 ad=3.05 as=3.05 pd=11.4 ps=11.4
xrs_basea  base_src  rs_base_a vss                 sky130_fd_pr__res_high_po w=5.73 l=8.13
xrs_baseb  rs_base_a rs_base_b vss                 sky130_fd_pr__res_high_po w=5.73 l=8.13
xrs_basec  rs_base_b vss       vss                 sky130_fd_pr__res_high_po w=5.73 l=8.13
xrd_basea  vdd       rd_base_a vss                 sky130_fd_pr__res_high_po w=5.73 l=8.13
xrd_baseb  rd_base_a cg_ref    vss                 sky130_fd_pr__res_high_po w=5.73 l=8.13

* The filter is taken to vdd, so cg_ref follows supply steps as cg_sig does.
* 20 pF on 1.06 kohm puts its corner at 7.5 MHz.
xcref1     cg_ref    vdd                           sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcref2     cg_ref    vdd                           sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcref3     cg_ref    vdd                           sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcref4     cg_ref    vdd                           sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcref5     cg_ref    vdd                           sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcref6     cg_ref    vdd                           sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcref7     cg_ref    vdd                           sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcref8     cg_ref    vdd                           sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcref9     cg_ref    vdd                           sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcref10    cg_ref    vdd                           sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcref11    cg_ref    vdd                           sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcref12    cg_ref    vdd                           sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcref13    cg_ref    vdd                           sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcref14    cg_ref    vdd                           sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcref15    cg_ref    vdd                           sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcref16    cg_ref    vdd                           sky130_fd_pr__cap_mim_m3_1 w=25 l=25

.ends mastic_input
