* startup: the bias core after a supply ramp of {tramp}
* Feeds the rows startup_time and startup_current. The whole channel loads the
* bias; settle_us counts from the end of the ramp until the core current stays
* within 1 % of its final value.

.include models.inc
.param vdd=3.3 code=11 tramp=10u
.include fixture.inc
.include clock_track.inc

Vdd vdd 0 PWL(0 0 {tramp} {vdd})
Vsig bath vcm dc 0

.options method=gear reltol=1e-4
.save @n.xdut.xbias.xmn1.nsg13_hv_nmos[ids]
.csparam ramp = {tramp}
.tran 100n {tramp + 300u}

.control
run
let icore = @n.xdut.xbias.xmn1.nsg13_hv_nmos[ids]
let ifinal = icore[length(icore) - 1]
let err = abs(icore / ifinal - 1)
meas tran tset when err=0.01 fall=last
let after = tset - ramp
let settle_us = (after + abs(after)) / 2 * 1e6
let iref_ua = ifinal * 1e6
print settle_us iref_ua
.endc
.end
