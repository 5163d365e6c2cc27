* ------------------------------------------------------------------------------
* channel.inc   channel testbench around the analog top
* ------------------------------------------------------------------------------

* Supplies
* The TDC load and the logic's input buffer have their own source, so the
* channel's power is read from Vdd alone. The supplies and iref ramp from
* supply_start of their value, which only the power-up run sets below 1.
* iref stops while sleep is high, as the chip's reference does.
Vdd          vdd           0          pwl(0 {supply_start * vdd} {supply_ramp} {vdd})
Vdd_tdc      vdd_tdc       0          pwl(0 {supply_start * vdd} {supply_ramp} {vdd})
Biref        vdd           iref       i = 50u * min(1, {supply_start} + (1 - {supply_start}) * time / {supply_ramp})
+                                     * (1 - v(sleep) / {vdd})

* Anode line and pad
* Vanode, twice the incident amplitude, is defined by each bench.
Rsource      anode         line_near  50
Ccouple      line_near     line_a     10n
* The line sets a breakpoint one delay after every small change at either
* end, and with the default thresholds (rel=1, abs=1) the chip's kickback
* during the search made chains of them that ended in "timestep too small".
Tline        line_a 0      line_b 0   z0=50 td=1n rel=10 abs=10
Vprobe       line_b        in         0
Cpad         in            0          0.5p

* Channel
* Each bench drives tp, tp_high and sleep with its own sources.
Xchannel     in out iref tp tp_high sleep code6 code5 code4 code3 code2 code1 code0 vdd 0
+            mastic_frontend

* TDC load
Xtdc         out 0 0 vdd_tdc vdd_tdc tdc_in sky130_fd_sc_hd__clkbuf_4
Cwire_out    out           0          50f

* Comparator to logic
Xsense       out 0 0 vdd_tdc vdd_tdc out_buffered sky130_fd_sc_hd__buf_2

* Clock, reset and threshold word
* Benches release rst_n halfway between clock edges (110 ns against the rising
* edge at 100 ns), so the release never races an edge. word must then be
* stable until the third rising edge after the release, where it is registered.
Vclock       clock_source  0          pulse(0 {vdd} 20n 1n 1n 19n 40n)
Rclock       clock_source  clk        50
Vreset       rst_n         0          pwl(0 0 {t_release} 0 {t_release + 1n} {vdd})
Vword3       word3         0          {vdd * (floor(word / 8))}
Vword2       word2         0          {vdd * (floor(word / 4) - 2 * floor(word / 8))}
Vword1       word1         0          {vdd * (floor(word / 2) - 2 * floor(word / 4))}
Vword0       word0         0          {vdd * (word - 2 * floor(word / 2))}

* Calibration deadline
* A quiet search raises done within done_cycles clock cycles of the release.
* Every calibrating bench reads done by t_ready and starts its pulses a
* settle_gap later, so that no pulse lands inside the search. mastic/channel.py
* reads the two values below from this file.
.param done_cycles = 52
.param settle_gap  = 50n
.param t_ready     = {t_release + done_cycles * 40n}
.param t_pulses    = {t_ready + settle_gap}

* Calibration logic
abridge_in   [clk rst_n sleep out_buffered word3 word2 word1 word0]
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
