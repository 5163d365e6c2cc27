ramp and triangle with known crossings
* ------------------------------------------------------------------------------
* ramp.sp   synthetic waveforms for the measurement tests
* ------------------------------------------------------------------------------

vramp ramp 0 pwl(0 0 10n 1 20n 1)
vtriangle triangle 0 pwl(0 0 2n 0 4n 1 8n 1 12n 0 20n 0)
rramp ramp 0 1k
rtriangle triangle 0 1k

.control
set filetype=binary
tran 0.1n 20n
write ramp.raw v(ramp) v(triangle)
.endc
.end
