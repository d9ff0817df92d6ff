* stack_tone: mean current of the first stage's pseudo-resistor stack under a tone
* A record outside CI, run by hand from the project root after make netlist:
* ngspice -b benches/stack_tone.sp. The six elements of the first stage's
* stack (lna_prel, schematic) between a node driven with {amp} peak at {f}
* about vcm and a node held at vcm, their references at the channel's tt
* operating point (nref and the ib diode's gate, typed in from the ac bench's
* operating point). Prints the mean current into the held node, which in the
* channel flows into C2 and moves the first stage's output until the stack's
* DC current (mean_r_gohm) cancels it, and each inner node's swing.

.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../build/netlist/lna_core.spice
.option gmin=1e-15 method=gear reltol=1e-4 abstol=1e-16 chgtol=1e-18
.param amp=30m f=50k

Vdd vdd 0 3.3
Vnref nref 0 0.6505
Vpref pref 0 2.3858
Vb b 0 1.65
Va a 0 dc 1.65 sin(1.65 {amp} {f})

xe0 a r1 vdd 0 nref pref lna_prel
xe1 r1 r2 vdd 0 nref pref lna_prel
xe2 r2 r3 vdd 0 nref pref lna_prel
xe3 r3 r4 vdd 0 nref pref lna_prel
xe4 r4 r5 vdd 0 nref pref lna_prel
xe5 r5 b vdd 0 nref pref lna_prel

.control
tran 0.2u 4m 0 0.5u
meas tran mean_fa avg i(vb) from=2m to=4m
meas tran r1_pp_mv pp v(r1) from=2m to=4m
meas tran r3_pp_mv pp v(r3) from=2m to=4m
meas tran r5_pp_mv pp v(r5) from=2m to=4m
let mean_fa = mean_fa * 1e15
let r1_pp_mv = r1_pp_mv * 1000
let r3_pp_mv = r3_pp_mv * 1000
let r5_pp_mv = r5_pp_mv * 1000
alter va dc = 1.651
op
let mean_r_gohm = 1e-3 / i(vb) / 1e9
print tran1.mean_fa tran1.r1_pp_mv tran1.r3_pp_mv tran1.r5_pp_mv mean_r_gohm
.endc
.end
