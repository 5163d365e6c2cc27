MASTIC input return loss
* ------------------------------------------------------------------------------
* input_ac.sp   pad voltage and current for the return loss
* ------------------------------------------------------------------------------

.include spice/mastic_bias.spice
.include spice/mastic_input.spice

.options savecurrents=0

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------

vdd        vdd      0        {vdd}
iref       vdd      iref     50u

* ------------------------------------------------------------------------------
* Anode source, line and pad
* ------------------------------------------------------------------------------

* The reference plane is the pad node in, so cpad counts as part of the chip.
vsrc       src      0        dc 0 ac 2
rsrc       src      line_a   50
ccouple    line_a   line_b   10n
tline      line_b   0        line_c  0  z0=50 td=1n
vprobe     line_c   in       0
cpad       in       0        0.5p

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------

xbias      iref vg vbn vbnc vbd vbdc vdd 0 mastic_bias
xinput     in cg_sig cg_ref vg vdd 0 mastic_input

* gain stage input estimate
cload_sig  cg_sig   0        30f
cload_ref  cg_ref   0        30f

.control
ac dec 100 10meg 500meg
write input_ac.raw v(in) i(vprobe)
.endc

.end
