* ------------------------------------------------------------------------------
* harness.inc   calibration logic around the behavioural channel
* ------------------------------------------------------------------------------

* Supplies
Vdd          vdd           0          {vdd}
Iref         vdd           iref       50u

* Channel model as the comparator
* Each case drives in and sleep and defines the model card channel with its own
* offset.
Nchannel     in out iref code6 code5 code4 code3 code2 code1 code0 vdd 0 channel

* Clock
Vclock       clock_source  0          pulse(0 {vdd} 20n 1n 1n 19n 40n)
Rclock       clock_source  clk        50

* Calibration logic
abridge_in   [clk rst_n sleep out word3 word2 word1 word0]
+            [d_clk d_rst_n d_sleep d_comp d_word3 d_word2 d_word1 d_word0] bridge_in
acalibration [d_clk d_rst_n d_sleep d_comp d_word3 d_word2 d_word1 d_word0]
+            [d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_done d_sat] calibration
abridge_out  [d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_done d_sat]
+            [code6 code5 code4 code3 code2 code1 code0 done sat] bridge_out

* XSPICE bridges default to 1 ns, so every delay is given.
.model bridge_in   adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=100p fall_delay=100p
.model bridge_out  dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2}
+                  t_rise=100p t_fall=100p
.model calibration d_cosim simulation="$ROOT/build/cosim/mastic_cal_cosim.so"
