* tbias_out: the tile bias's outputs, operating point
* Feeds no locked row; prints the figures of the datasheet. All outputs are
* loaded by NMOS diodes (W/L = 1/4) but ib_col3, held by a source swept from
* 1 V to vdd - 0.5 V: iout_ua is the diode-loaded output's current,
* flat_pct the largest departure of ib_col3 from it over the sweep.
* ibias_ua and p_uw: the block's own current and power (the supply's less
* what its outputs deliver). A second copy with its 16 stimulation outputs
* open (the units disabled, their diodes cut off) gives iref_open_pct, the
* move of its core current against the first copy's.

.include benches/models.inc
.include build/netlist/tbias.spice
.param vdd=3.3

Vdd vdd 0 {vdd}
Vdd2 vdd2 0 {vdd}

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
Vx c3 0 1

* the units disabled: stimulation outputs open
xdut2 vdd2 0 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 d0 d1 d2 d3 tbias
xm0 d0 tbias_load
xm1 d1 tbias_load
xm2 d2 tbias_load
xm3 d3 tbias_load

.save @n.xlc0.xm.nsg13_hv_nmos[ids] vx#branch vdd#branch
.csparam vtop = {vdd - 0.5}
.csparam vddv = {vdd}
.control
op
let iout = @n.xlc0.xm.nsg13_hv_nmos[ids]
let iout_ua = iout * 1e6
let ibias = -vdd#branch - 19 * iout - vx#branch
let ibias_ua = ibias * 1e6
let p_uw = ibias * vddv * 1e6
let icore = @n.xdut.xmn1.nsg13_hv_nmos[ids]
let iref_ua = icore * 1e6
let iref_open_pct = (@n.xdut2.xmn1.nsg13_hv_nmos[ids] / icore - 1) * 100
print iout_ua iref_ua ibias_ua p_uw iref_open_pct
dc Vx 1 $&vtop 0.05
let dev = abs(vx#branch / @n.xlc0.xm.nsg13_hv_nmos[ids] - 1) * 100
let flat_pct = vecmax(dev)
print flat_pct
.endc
.end
