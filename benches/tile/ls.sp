* ls: delay and static current of the level shifters ls and lsh
* Feeds the row ls_delay (at most 20 ns at every corner; the budget's worst
* is ss_cold: vdd 3.0 V, vddd 1.08 V, 0 C). Both shifters share one input a,
* a 0 to {vddd} pulse with 200 ps edges through 1 kohm (a standard cell's
* output), and each drives 20 fF (a few sg13_hv gates and their wire).
* delay_ns is the worst of the four edges, a at vddd/2 to y at vdd/2.
* Static currents (vdd and vddd together, both shifters) with a high, a low,
* and with safe high; then safe high must hold ls's y low and lsh's y high.

.include benches/models.inc
.include build/netlist/ls.spice
.include build/netlist/lsh.spice
.param vdd=3.3 vddd=1.2

Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
* a: low, high at 20 ns, low at 120 ns, high at 250 ns, low at 350 ns
Va as 0 PWL(0 0 20n 0 20.2n {vddd} 120n {vddd} 120.2n 0 250n 0 250.2n {vddd} 350n {vddd} 350.2n 0)
Ra as a 1k
* safe: low, high from 230 ns on (the shifters' forced states)
Vs ss 0 PWL(0 0 230n 0 230.2n {vdd})
Rs ss safe 1k

xls vddd vdd 0 safe a yl ls
xlsh vddd vdd 0 safe a yh lsh
Cl yl 0 20f
Ch yh 0 20f

.options method=gear reltol=1e-4
.csparam hvddd = {vddd/2}
.csparam hvdd = {vdd/2}
.csparam vddv = {vdd}
.save v(a) v(yl) v(yh) vdd#branch vddd#branch

.control
tran 20p 450n
meas tran dlr trig v(a) val=$&hvddd rise=1 targ v(yl) val=$&hvdd rise=1
meas tran dlf trig v(a) val=$&hvddd fall=1 targ v(yl) val=$&hvdd fall=1
meas tran dhr trig v(a) val=$&hvddd rise=1 targ v(yh) val=$&hvdd rise=1
meas tran dhf trig v(a) val=$&hvddd fall=1 targ v(yh) val=$&hvdd fall=1
let delay_ns = max(vecmax(dlr), max(dlf, max(dhr, dhf))) * 1e9
let isum = abs(vdd#branch) + abs(vddd#branch)
meas tran ihi avg isum from=100n to=118n
meas tran ilo avg isum from=200n to=228n
meas tran isafe avg isum from=330n to=348n
let istatic_hi_na = ihi * 1e9
let istatic_lo_na = ilo * 1e9
let istatic_safe_na = isafe * 1e9
* forced states: a high then low under safe; ls's y stays low, lsh's high
meas tran yl_max max v(yl) from=240n to=450n
meas tran yh_min min v(yh) from=240n to=450n
let safe_err_v = max(yl_max, vddv - yh_min)
print delay_ns dlr dlf dhr dhf istatic_hi_na istatic_lo_na istatic_safe_na safe_err_v
.endc
.end
