* por_ls: the power-on reset driving the level shifters' safe pin, both supply orders
* Feeds the rows por_delay (at least 100 us, under 1 ms) and ls_safe (no
* violation). Two copies of the same circuit: in A, vdd ramps 0 to {vdd} over
* 0-10 us and vddd 0 to {vddd} over 20-30 us; in B, vddd first, then vdd.
* Each por drives the safe pin of one ls and one lsh and 1 pF beside them
* (the other shifters of the tile and the safe wire). ls's a is held at vddd
* through 1 kohm and lsh's a at vss: both would set y to the unsafe level
* (ls high, lsh low). por_delay_us: from the second ramp's end to safe
* falling through half of vdd, the shorter of the two orders.
* safe_violations: how many of the four shifters' y reached the unsafe side
* before their por released (ls's y above 0.5 V, an sg13_hv switch's
* threshold; lsh's y below half of vdd while vdd is above 1 V).
* follow_errors: how many y are not at their a's level at the end (1.49 ms).
* yl_peak_mv: the highest that ls's y reached before release, both orders.
* A third copy, C, on steady supplies, is solved for its operating point
* alone: op_safe_v is its safe (released: near 0 V) and ipor_ua the current
* that it draws from vdd (the shifters' share is leakage).

.include benches/models.inc
.include build/netlist/por.spice
.include build/netlist/ls.spice
.include build/netlist/lsh.spice
.param vdd=3.3 vddd=1.2

* A: vdd first
VddA vdda 0 PWL(0 0 10u {vdd})
VdddA vddda 0 PWL(0 0 20u 0 30u {vddd})
* B: vddd first
VddB vddb 0 PWL(0 0 20u 0 30u {vdd})
VdddB vdddb 0 PWL(0 0 10u {vddd})

xporA vdda vddda 0 safea por
CsA safea 0 1p
RlaA vddda ala 1k
RhaA aha 0 1k
xlsA vddda vdda 0 safea ala yla ls
xlshA vddda vdda 0 safea aha yha lsh
ClA yla 0 20f
ChA yha 0 20f

xporB vddb vdddb 0 safeb por
CsB safeb 0 1p
RlaB vdddb alb 1k
RhaB ahb 0 1k
xlsB vdddb vddb 0 safeb alb ylb ls
xlshB vdddb vddb 0 safeb ahb yhb lsh
ClB ylb 0 20f
ChB yhb 0 20f

* C: both supplies steady, for the operating point
VddC vddc 0 {vdd}
VdddC vdddc 0 {vddd}
xporC vddc vdddc 0 safec por
CsC safec 0 1p
RlaC vdddc alc 1k
RhaC ahc 0 1k
xlsC vdddc vddc 0 safec alc ylc ls
xlshC vdddc vddc 0 safec ahc yhc lsh
ClC ylc 0 20f
ChC yhc 0 20f

.options method=gear reltol=1e-4
.csparam hvdd = {vdd/2}
.csparam vddv = {vdd}
.save v(vdda) v(vddb) v(vddda) v(vdddb) v(safea) v(safeb) v(yla) v(yha) v(ylb) v(yhb) v(safec) vddc#branch

.control
op
let op_safe_v = v(safec)
let ipor_ua = -vddc#branch * 1e6
print op_safe_v ipor_ua
* from the operating point, where A's and B's supplies are still at 0 V and
* so every node of A and B is at 0 V: the supplies come up from nothing
tran 0.2u 1.5m
meas tran trela when v(safea)=$&hvdd fall=last
meas tran trelb when v(safeb)=$&hvdd fall=last
let delay_a_us = (trela - 30u) * 1e6
let delay_b_us = (trelb - 30u) * 1e6
let por_delay_us = min(delay_a_us, delay_b_us)
* violations: y on its unsafe side before release
let before_a = time lt trela
let before_b = time lt trelb
let vla = vecmax((v(yla) gt 0.5) * before_a)
let vha = vecmax((v(yha) lt v(vdda) / 2) * (v(vdda) gt 1) * before_a)
let vlb = vecmax((v(ylb) gt 0.5) * before_b)
let vhb = vecmax((v(yhb) lt v(vddb) / 2) * (v(vddb) gt 1) * before_b)
let safe_violations = vla + vha + vlb + vhb
* after release each y follows its a: ls's y high, lsh's y low
meas tran yla_end find v(yla) at=1.49m
meas tran yha_end find v(yha) at=1.49m
meas tran ylb_end find v(ylb) at=1.49m
meas tran yhb_end find v(yhb) at=1.49m
let follow_errors = (yla_end lt vddv - 0.3) + (yha_end gt 0.3) + (ylb_end lt vddv - 0.3) + (yhb_end gt 0.3)
meas tran yla_peak max v(yla) to=trela
meas tran ylb_peak max v(ylb) to=trelb
let yl_peak_mv = max(yla_peak, ylb_peak) * 1e3
wrdata por_ls.txt v(vdda) v(vddda) v(safea) v(yla) v(yha) v(vddb) v(vdddb) v(safeb) v(ylb) v(yhb)
print por_delay_us delay_a_us delay_b_us safe_violations follow_errors yl_peak_mv
.endc
.end
