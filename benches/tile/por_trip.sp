* por_trip: the power-on reset's supply thresholds, DC
* Feeds no locked row; prints the datasheet's thresholds. vdd_trip_v: vdd at
* which the timer's reset lets go (vddd at {vddd}); vddd_trip_v: the same for
* vddd (vdd at {vdd}). Above both, the timer node t settles at vdd in DC.

.include benches/models.inc
.include build/netlist/por.spice
.param vdd=3.3 vddd=1.2

Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
xp vdd vddd 0 safe por
Vdd2 vdd2 0 {vdd}
Vddd2 vddd2 0 {vddd}
xp2 vdd2 vddd2 0 safe2 por

.control
dc Vdd 1 3.6 0.005
let r = v(xp.t) / v(vdd)
meas dc vdd_trip_v when r=0.5 rise=1
print vdd_trip_v
dc Vddd2 0.3 1.32 0.002
meas dc vddd_trip_v when v(xp2.t)=1.5 rise=1
print vddd_trip_v
.endc
.end
