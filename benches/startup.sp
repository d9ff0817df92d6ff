* startup: the bias core after a supply ramp of {tramp}
* Feeds the rows startup_time and startup_current. The whole channel loads the
* bias; settle_us counts from the end of the ramp until the core current stays
* within 1 % of its final value.

.include models.inc
.param vdd=3.3 tramp=10u
.include ../spice/channel.spice
.include electrode.inc
.include sampler.inc

* The run starts at t = 0 with every node at 0 V and every source at 0 V
* (uic, no operating point): vcm, the trim pins at code 11 and the sampler's
* track clock come from the same supply, so they ramp with it.
Vdd vdd 0 PWL(0 0 {tramp} {vdd})
Vcm vcms 0 PWL(0 0 {tramp} {vdd/2})
Rcm vcms vcm 1k
Vhi hi 0 PWL(0 0 {tramp} {vdd})

* electrode, bath at vcm
xel in vcm electrode

* trim pins at code 11 (01011) through 1 kohm
Rt4 t4 0 1k
Rt3 t3 hi 1k
Rt2 t2 0 1k
Rt1 t1 hi 1k
Rt0 t0 hi 1k

* settle pin low through 1 kohm
Rrst rst 0 1k

xdut vdd 0 in vcm out rst t4 t3 t2 t1 t0 channel

* sampler held in track
xsmp vdd 0 out vcm hi 0 0 hi cs sampler

* abstol and chgtol as in the overload bench: the stacks' picoampere nodes at
* ngspice's defaults stopped the 1 ms ramp at sf, 3.0 V, 0 C, passives wcs
* ("Timestep too small", node vcm).
.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16
.save @n.xdut.xbias.xmn1.nsg13_hv_nmos[ids]
.csparam ramp = {tramp}

.control
let stop = ramp + 300u
tran 100n $&stop uic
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
