* tbias_startup: the tile bias after a supply ramp of {tramp}
* Feeds the rows tbias_startup_time and tbias_startup_current (at tramp = 10 us
* and 1 ms). All 20 outputs are loaded as in the tile, each by an NMOS diode
* (W/L = 1/4, about 0.9 V at 1 uA) with 30 fF of wire inside tbias; settle_us
* counts from the end of the ramp until the core current (MN1) stays within
* 1 % of its final value; iref_ua is that final value.

.include benches/models.inc
.include build/netlist/tbias.spice
.param vdd=3.3 tramp=10u

* The run starts at t = 0 with every node at 0 V (uic, no operating point).
Vdd vdd 0 PWL(0 0 {tramp} {vdd})

* the block's load in the tile: an NMOS diode at each output
.subckt tbias_load d
XM d d 0 0 sg13_hv_nmos w=1u l=4u ng=1 m=1
.ends tbias_load

xdut vdd 0 o0 o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 o13 o14 o15 c0 c1 c2 c3 tbias
xl0 o0 tbias_load
xl1 o1 tbias_load
xl2 o2 tbias_load
xl3 o3 tbias_load
xl4 o4 tbias_load
xl5 o5 tbias_load
xl6 o6 tbias_load
xl7 o7 tbias_load
xl8 o8 tbias_load
xl9 o9 tbias_load
xl10 o10 tbias_load
xl11 o11 tbias_load
xl12 o12 tbias_load
xl13 o13 tbias_load
xl14 o14 tbias_load
xl15 o15 tbias_load
xlc0 c0 tbias_load
xlc1 c1 tbias_load
xlc2 c2 tbias_load
xlc3 c3 tbias_load

.options method=gear reltol=1e-4
.save v(vdd) @n.xdut.xmn1.nsg13_hv_nmos[ids] @n.xlc3.xm.nsg13_hv_nmos[ids] vdd#branch
.csparam ramp = {tramp}

.control
let stop = ramp + 300u
tran 100n $&stop uic
let icore = @n.xdut.xmn1.nsg13_hv_nmos[ids]
let ifinal = icore[length(icore) - 1]
let err = abs(icore / ifinal - 1)
meas tran tset when err=0.01 fall=last
let after = tset - ramp
let settle_us = (after + abs(after)) / 2 * 1e6
let iref_ua = ifinal * 1e6
let iout = @n.xlc3.xm.nsg13_hv_nmos[ids]
let iout_ua = iout[length(iout) - 1] * 1e6
* the block's own supply current at the end: the supply's less the 20 outputs
let isup = -vdd#branch
let ibias_ua = isup[length(isup) - 1] * 1e6 - 20 * iout_ua
wrdata tbias_startup.txt v(vdd) icore iout
print settle_us iref_ua iout_ua ibias_ua
.endc
.end
