* settle_release: the output's step as the settle pin is released
* Feeds the row settle_release. The channel at trim code 11 with its electrode,
* sampler held in track (2 pF on the buffer), bath at vcm. Rest is the output's
* operating point with rst low. The transient starts from the operating point
* solved with rst high, and rst falls at {trel} with 5 ns edges through
* 1 kohm. Prints the output at rest, its value in settle mode just before the
* release, its mean over 20 to 40 us after the release, the step between the
* two and the largest excursion from rest in the {twin} after the release.

.include models.inc
.param vdd=3.3 code=11 trel=20u twin=300u
.include fixture.inc
.param rst_dc=0 rst_from={vdd} rst_to=0 rst_at={trel} rst_width=1

Vdd vdd 0 {vdd}
.include clock_track.inc

Vsig bath vcm dc 0

* picoampere stack nodes, as in the overload bench
.options method=gear abstol=1e-14 chgtol=1e-16 vntol=1e-8
.save v(out) v(xdut.o1) v(xdut.o2) v(rst)
.csparam trel = {trel}
.csparam twin = {twin}

.control
op
let out_rest_v = v(out)
set out_rest = $&out_rest_v
let tstop = trel + twin
tran 10n $&tstop 0 1u
let out_rest_v = $out_rest
let before = trel - 0.5u
let from = trel + 20u
let to = trel + 40u
meas tran out_settle_v find v(out) at=$&before
meas tran out_after_v avg v(out) from=$&from to=$&to
let dev = abs(v(out) - out_rest_v)
meas tran dev_max_v max dev from=$&trel
let settle_offset_mv = (out_settle_v - out_rest_v) * 1000
let step_mv = abs(out_after_v - out_settle_v) * 1000
let excursion_mv = dev_max_v * 1000
let after_mv = (out_after_v - out_rest_v) * 1000
print out_rest_v settle_offset_mv step_mv after_mv excursion_mv
wrdata release.txt v(out) v(xdut.o1) v(xdut.o2)
.endc
.end
