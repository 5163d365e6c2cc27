* ------------------------------------------------------------------------------
* mastic_core.spice   comparator with its trim DAC
* ------------------------------------------------------------------------------

.include mastic_comparator.spice
.include mastic_trim_dac.spice

.subckt mastic_core inp inn out code6 code5 code4 code3 code2 code1 code0 sleep vbn vbd vbdc vdd vss

Xcomparator inp inn out trimp trimn sleep vbn vdd vss mastic_comparator
Xdac code6 code5 code4 code3 code2 code1 code0 trimp trimn vbd vbdc vdd vss mastic_trim_dac

.ends mastic_core
