* ------------------------------------------------------------------------------
* mastic_frontend.spice   analog top of one channel
* ------------------------------------------------------------------------------

.subckt mastic_frontend in out iref tp tp_high sleep code6 code5 code4 code3 code2 code1 code0 vdd vss

* Bias
Xbias     iref sleep itp vg vbn vbnc vbd vbdc vdd vss
+         mastic_bias

* Signal path
Xinput    in cg_sig cg_ref vg vdd vss              mastic_input
Xgain     cg_sig cg_ref gp gn vbn vbnc vdd vss     mastic_gain
Xcore     gp gn out code6 code5 code4 code3 code2 code1 code0 sleep vbn vbd vbdc vdd vss
+         mastic_core

* Test pulse
Xpulser   in tp tp_high itp vdd vss                mastic_pulser

* Wire-load estimates between blocks
Cw_cg_sig cg_sig  vss  20f
Cw_cg_ref cg_ref  vss  20f
Cw_gp     gp      vss  10f
Cw_gn     gn      vss  10f
Cw_vbn    vbn     vss  30f

.ends mastic_frontend
