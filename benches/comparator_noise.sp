MASTIC comparator noise bench
* ------------------------------------------------------------------------------
* comparator_noise.sp   input-referred noise of the comparator core
* ------------------------------------------------------------------------------

* KLU breaks .noise in this ngspice, so the sparse solver is used.
.options sparse

.include spice/mastic_bias.spice

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------

Vsupply vdd 0 {vdd}

Iref vdd iref 50u
Vsleep sleep 0 0
Xbias iref sleep itp vg vbn vbnc vbd vbdc vdd 0 mastic_bias

* ------------------------------------------------------------------------------
* Differential input
* ------------------------------------------------------------------------------

* The inputs are driven without source resistance, because the gain stage's
* output resistance is already in the path's noise figure.
Vcm    cm   0 {vdd - 0.5}
Vdiff  diff 0 dc 0 ac 1
Ep     inp  cm diff 0  0.5
En     inn  cm diff 0 -0.5

* ------------------------------------------------------------------------------
* Core at code 34
* ------------------------------------------------------------------------------

Xcore inp inn out code6 code5 code4 code3 code2 code1 code0 sleep vbn vbd vbdc vdd 0 mastic_core

Vcode0 code0 0 0
Vcode1 code1 0 {vdd}
Vcode2 code2 0 0
Vcode3 code3 0 0
Vcode4 code4 0 0
Vcode5 code5 0 {vdd}
Vcode6 code6 0 0

* ------------------------------------------------------------------------------
* Gain and noise
* ------------------------------------------------------------------------------

* Input-referred noise is the noise of trimp - trimn integrated from 1 MHz to
* 2 GHz, divided by the magnitude of the gain from inp - inn at 1 kHz. A gain
* under 0.5 or a noise that is not positive leaves 999 in both figures.

.control
op
ac lin 1 1k 1k
let gain = real(v(xcore.trimp) - v(xcore.trimn))
set first_stage = "$&gain"

noise v(xcore.trimp, xcore.trimn) vdiff dec 20 1meg 2g
setplot noise2
let first_stage_gain = 999
let comparator_noise_mv = 999
if abs($first_stage) > 0.5
  if onoise_total > 0
    let first_stage_gain = $first_stage
    let comparator_noise_mv = onoise_total / abs($first_stage) * 1e3
  end
end
echo "first_stage_gain = $&first_stage_gain"
echo "comparator_noise_mv = $&comparator_noise_mv"
.endc

.end
