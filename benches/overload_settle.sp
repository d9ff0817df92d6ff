* overload_settle: recovery from a 1 V electrode step with the settle pin
* Feeds the row overload_settle. The channel at trim code 11 with its
* electrode, sampler held in track (2 pF on the buffer). The bath steps by
* {step} as a {tramp} ramp, {tstep} after the operating point; once the ramp
* is over, rst is pulsed high for {thold} with 5 ns edges through 1 kohm.
* Rest is the output's operating point (rst low). recovery_ms counts from the
* start of the ramp until the output stays within 10 mV of rest to the end of
* the run ({tstop}). An output still outside at the end gives the run's
* length after the step, over the row's limit, with recovered = 0.
*
* The electrode goes on relaxing after it has given C1 its charge, and the
* channel passes a drift slower than its lower corner as gain times tau times
* its slope. in_slope_uv_ms is the slope of the electrode node over the last
* {twin} of the run, and electrode_mv the output that it alone gives there,
* {gain} x slope / (2 pi {fl}), an estimate with the channel's nominal gain
* and lower corner.

.include models.inc
.param vdd=3.3 code=11 step=1 tstep=1m tramp=200u thold=100u tstop=6.2m
.param twin=400u gain=1000 fl=100
.include fixture.inc
.param rst_dc=0 rst_from=0 rst_to={vdd} rst_at={tstep + tramp} rst_width={thold}

Vdd vdd 0 {vdd}
.include clock_track.inc

Vsig bath vcm dc 0 pwl(0 0 {tstep} 0 {tstep + tramp} {step})

* Picoampere stack nodes, as in the overload bench. With the first stage as
* its schematic the ramp stopped the run at tt ("Timestep too small", node
* vcm), at ss_cold too with vntol 1 nV; reltol 1e-4 for the transient alone,
* after the operating point, carries all three corners through.
.options method=gear abstol=1e-14 chgtol=1e-16 vntol=1e-8
.save v(out) v(xdut.o1) v(xdut.o2) v(in)
.csparam tstep = {tstep}
.csparam tstop = {tstop}
.csparam twin = {twin}
.csparam tau = {1/(6.2832*fl)}
.csparam gain = {gain}

.control
op
let out_rest_v = v(out)
set out_rest = $&out_rest_v
option reltol=1e-4
tran 1u $&tstop 0 2u
let out_rest_v = $out_rest
let dev = abs(v(out) - out_rest_v)
let out_end_mv = (v(out)[length(dev) - 1] - out_rest_v) * 1000
let recovered = dev[length(dev) - 1] lt 10m
meas tran tlast when dev=10m cross=last
let recovery_ms = (tstop - tstep) * 1000
if recovered gt 0
  let recovery_ms = (tlast - tstep) * 1000
end
let from = tstop - twin
meas tran in_from_v find v(in) at=$&from
meas tran in_end_v find v(in) at=$&tstop
let in_slope_uv_ms = (in_end_v - in_from_v) / twin * 1e3
let electrode_mv = gain * tau * (in_end_v - in_from_v) / twin * 1e3
print out_rest_v out_end_mv recovered recovery_ms in_slope_uv_ms electrode_mv
wrdata overload_settle.txt v(out) v(xdut.o1) v(xdut.o2)
.endc
.end
