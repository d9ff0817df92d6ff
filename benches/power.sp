* power: supply power with the sampler clocked
* Feeds the row power. Mean of vdd times the supply current over 200 us (40
* clock periods), after 50 us of running from the operating point; the bias and
* the signal path are at rest at the operating point, so the start only sets
* up the sampler's clocked state.

.include models.inc
.param vdd=3.3 code=11
.include fixture.inc

Vdd vdd 0 {vdd}
.include clock_run.inc

Vsig bath vcm dc 0 sin(0 0.5m 1k)

.options method=gear reltol=1e-4
.save v(vdd) i(vdd)

.control
tran 20n 250u 0 100n
let supply = -v(vdd) * i(vdd)
meas tran p_w avg supply from=50u to=250u
let p_uw = p_w * 1e6
print p_uw
.endc
.end
