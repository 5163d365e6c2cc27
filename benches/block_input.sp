MASTIC input stage with bias, match, gain and vg kick
* ------------------------------------------------------------------------------
* block_input.sp   input stage match, gain and vg kick
* ------------------------------------------------------------------------------

.include spice/mastic_bias.spice
.include spice/mastic_input.spice
.include spice/mastic_gain.spice

.options savecurrents=0

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------

vdd        vdd      0        {vdd}
vinput     vdd      vdd_in   0
iref       vdd      iref     50u
vsleep     sleep    0        0

* ------------------------------------------------------------------------------
* Anode source, line and pad
* ------------------------------------------------------------------------------

* 200 mV incident pulse, standard edges and top
vsrc       src      0        dc 0 ac 2 pulse(0 -0.4 5n 0.5n 0.5n 0.5n 1u)
rsrc       src      line_a   50
ccouple    line_a   line_b   10n
tline      line_b   0        line_c  0  z0=50 td=1n rel=10 abs=10
vprobe     line_c   in       0
cpad       in       0        0.5p

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------

xbias      iref sleep itp vg vbn vbnc vbd vbdc vdd 0 mastic_bias
xinput     in cg_sig cg_ref vg vdd_in 0 mastic_input

* gain stage as the load, with estimates of the wires and the comparator pair
xgain      cg_sig cg_ref gp gn vbn vbnc vdd 0 mastic_gain
cw_cg_sig  cg_sig   0        20f
cw_cg_ref  cg_ref   0        20f
cload_gp   gp       0        80f
cload_gn   gn       0        80f

.save v(in) v(cg_sig) v(cg_ref) v(vg) i(vprobe) i(vinput)

.control

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------

op
let in_dc_v     = v(in)
let cg_sig_dc_v = v(cg_sig)
let cg_ref_dc_v = v(cg_ref)
let vg_v        = v(vg)
let input_ma    = i(vinput)*1e3
print in_dc_v cg_sig_dc_v cg_ref_dc_v vg_v input_ma

* ------------------------------------------------------------------------------
* Gain, bandwidth and match
* ------------------------------------------------------------------------------

ac dec 50 1meg 50g
let h       = v(cg_sig)/v(in)
let h_re    = real(h)
let h_mag   = mag(h)
let zin     = v(in)/i(vprobe)
let zin_mag = mag(zin)
let rl      = -20*log10(mag((zin-50)/(zin+50)))

let level = h_mag[0]/sqrt(2)
meas ac gain find h_re at=100meg
meas ac bandwidth_hz when h_mag=$&level fall=1
meas ac zin10_ohm find zin_mag at=10meg
meas ac zin100_ohm find zin_mag at=100meg
meas ac zin500_ohm find zin_mag at=500meg
meas ac rl_db min rl from=10meg to=500meg
let bw_ghz = bandwidth_hz/1e9
print bw_ghz

* ------------------------------------------------------------------------------
* Kick on vg from a 200 mV pulse
* ------------------------------------------------------------------------------

* The pulse reaches the pad at about 6 ns. The residual is taken 30 ns later
* and given as a share of the largest excursion.
tran 10p 50n
let vg_rest  = vg[0]
let vg_dev   = abs(v(vg)-vg_rest)
meas tran vg_kick_v max vg_dev from=5n to=12n
meas tran vg_residual_v find vg_dev at=36n
let vg_kick_mv    = vg_kick_v*1e3
let vg_settle_pct = 100*vg_residual_v/vg_kick_v
print vg_kick_mv vg_settle_pct

.endc

.end
