* overload: recovery of the channel after a step at the electrode
* Crossing run, outside the specification's rows. The bath steps by {step}
* (10 mV or 1 V) as a 200 us ramp, 1 ms after the operating point, sampler held in
* track (2 pF on the buffer). Prints the output at rest, its extremes and the time
* from the start of the ramp until the output stays near rest. recovered = 0 means
* that the output was not near rest at the end of the run, and recovery_ms is then
* only the last time it passed through the band.
*
* Near rest means within 10 mV of the output just before the step, for good: 10 mV
* at the output is 10 uV at the electrode, about twice the channel's input-referred
* noise in its band, and 1 % of the 1 V full-scale swing, so a sample there is
* indistinguishable from one of an idle channel.

.include models.inc
.param vdd=3.3 code=11 step=10m tstop=300m tmax=2u
.include fixture.inc

Vdd vdd 0 {vdd}
.include clock_track.inc

.param tstep=1m tramp=200u
Vsig bath vcm dc 0 pwl(0 0 {tstep} 0 {tstep+tramp} {step})

* The stacks carry picoamperes on nodes of about 1 fF: the default abstol (1 pA)
* and chgtol (10 fC) leave those nodes free and the run stops in the ramp. A
* step longer than a few microseconds as a stage leaves a rail stops it too.
* reltol stays at its default: at 1e-4 the operating point is not found.
* With the first stage's clamp, the 1 V step stopped 2 to 12 us into the ramp
* ("Timestep too small", node vcm) as the clamp turned on, at vntol 1 uV (the
* default) and at 0.1 uV, on two drawings of the clamp; 10 nV carries it
* through.
.options method=gear abstol=1e-14 chgtol=1e-16 vntol=1e-8
.save v(out) v(xdut.o1) v(xdut.o2)
.csparam tstep = {tstep}
.csparam tstop = {tstop}
.tran 1u {tstop} 0 {tmax}

.control
run
meas tran out_rest_v find v(out) at=0.99m
meas tran out_max_v max v(out) from=1m
meas tran out_min_v min v(out) from=1m
meas tran o1_max_v max v(xdut.o1) from=1m
meas tran o1_min_v min v(xdut.o1) from=1m
let dev = abs(v(out) - out_rest_v)
let out_end_mv = dev[length(dev) - 1] * 1000
let recovered = out_end_mv lt 10
meas tran tlast when dev=10m cross=last
let recovery_ms = (tlast - tstep) * 1000
print out_rest_v out_max_v out_min_v o1_max_v o1_min_v out_end_mv recovered recovery_ms
wrdata overload.txt v(out) v(xdut.o1) v(xdut.o2)
.endc
.end
