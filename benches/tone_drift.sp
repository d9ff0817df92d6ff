* tone_drift: the output's mean under a tone at the bath
* A datasheet record that feeds no row. A {amp} peak tone at {ftone} at the
* bath from the operating point, sampler held in track (2 pF on the buffer).
* Prints the mean of out, o1 and stage 2's summing node over the last period
* against their operating point, in mV: a pseudo-resistor stack that
* rectifies the tone moves its stage's DC point, and the output's with it.
* reltol 1e-4 for the transient only: the operating point is not found at it.

.include models.inc
.param vdd=3.3 code=11 amp=0.3m ftone=50k tstop=5m
.include fixture.inc

Vdd vdd 0 {vdd}
.include clock_track.inc

Vsig bath vcm dc 0 sin(0 {amp} {ftone})

.options method=gear abstol=1e-14 chgtol=1e-16
.save v(out) v(xdut.o1) v(xdut.xs2.x1.inn)
.csparam period = {1/ftone}
.csparam tstop = {tstop}

.control
op
let out_rest = v(out)
let o1_rest = v(xdut.o1)
let inn2_rest = v(xdut.xs2.x1.inn)
option reltol=1e-4
tran 1u $&tstop 0 1u
let from = tstop - period
meas tran out_mean avg v(out) from=$&from to=$&tstop
meas tran o1_mean avg v(xdut.o1) from=$&from to=$&tstop
meas tran inn2_mean avg v(xdut.xs2.x1.inn) from=$&from to=$&tstop
meas tran out_pp pp v(out) from=$&from to=$&tstop
let out_shift_mv = (out_mean - op1.out_rest) * 1000
let o1_shift_mv = (o1_mean - op1.o1_rest) * 1000
let inn2_shift_mv = (inn2_mean - op1.inn2_rest) * 1000
let out_pp_mv = out_pp * 1000
print out_shift_mv o1_shift_mv inn2_shift_mv out_pp_mv
.endc
.end
