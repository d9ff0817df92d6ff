* powerup: the channel's output after a supply ramp in settle mode
* Feeds the row powerup. The whole channel at trim code 11 with its electrode,
* bath at vcm, sampler held in track (2 pF on the buffer). The supply ramps
* from 0 V in {tramp}; rst rises with it and falls {thold} after the ramp, with
* 5 ns edges through 1 kohm. Rest is the output's operating point with rst
* low. powerup_ms counts from the start of the ramp until the output stays
* within 10 mV of rest to the end of the run ({tstop}). An output still
* outside at the end gives the run's length, over the row's limit, with
* settled = 0.

.include models.inc
.param vdd=3.3 tramp=10u thold=100u tstop=6m
.include ../spice/channel.spice
.include electrode.inc
.include sampler.inc

* The run starts at t = 0 with every node at 0 V (uic, no operating point), as
* in the startup bench: vcm, rst, the trim pins and the sampler's track clock
* come from the same supply, so they ramp with it. The operating point of rest
* takes the dc values, rst low.
Vdd vdd 0 dc {vdd} PWL(0 0 {tramp} {vdd})
Vcm vcms 0 dc {vdd/2} PWL(0 0 {tramp} {vdd/2})
Rcm vcms vcm 1k
Vhi hi 0 dc {vdd} PWL(0 0 {tramp} {vdd})

* settle pin, high until thold after the ramp; its dc value is high for the
* settled operating point (settled = 0) and low for rest
.include settle_op.inc
Vrst rsts 0 dc {settled == 1 ? 0 : vdd} PWL(0 0 {tramp} {vdd} {tramp + thold} {vdd} {tramp + thold + 5n} 0)
Rrst rsts rst 1k

xel in vcm electrode

* trim pins at code 11 (01011) through 1 kohm
Rt4 t4 0 1k
Rt3 t3 hi 1k
Rt2 t2 0 1k
Rt1 t1 hi 1k
Rt0 t0 hi 1k

xdut vdd 0 in vcm out rst t4 t3 t2 t1 t0 channel

* sampler held in track
xsmp vdd 0 out vcm hi 0 0 hi cs sampler

* Rest is the operating point with rst low, solved from the settled one
* (settle_op.inc). A .nodeset also seeds a transient's first point under uic,
* and mid-supply stage inputs then charge the electrode through C1 in the
* first microsecond: settled goes back to 0 and the netlist is evaluated
* again without the nodesets before the ramp.

* picoampere stack nodes, as in the overload bench
.options method=gear abstol=1e-14 chgtol=1e-16 vntol=1e-8
.save v(out) v(xdut.o1) v(xdut.o2) v(xdut.xs2.x1.n1) v(xdut.xs2.x1.n4) v(xdut.xs2.x1.n7)
.csparam tstop = {tstop}

.control
op
let out_rest_v = v(out)
let o1_rest_v = v(xdut.o1)
set out_rest = $&out_rest_v
set o1_rest = $&o1_rest_v
alterparam settled = 0
reset
tran 100n $&tstop 0 5u uic
let out_rest_v = $out_rest
let dev = abs(v(out) - out_rest_v)
let out_end_mv = (v(out)[length(dev) - 1] - out_rest_v) * 1000
let settled = dev[length(dev) - 1] lt 10m
meas tran tlast when dev=10m cross=last
let powerup_ms = tstop * 1000
if settled gt 0
  let powerup_ms = tlast * 1000
end
let o1_rest_v = $o1_rest
print out_rest_v o1_rest_v out_end_mv settled powerup_ms
wrdata powerup.txt v(out) v(xdut.o1) v(xdut.o2) v(xdut.xs2.x1.n1) v(xdut.xs2.x1.n4) v(xdut.xs2.x1.n7)
.endc
.end
