* loop_lna: loop gain of the lna in its capacitive feedback (Tian)
* Feeds the row lna_stability. lna_core with its loop broken between out and
* fb, electrode at the input with the bath at vcm, out loaded by stage 2's
* input capacitor (10 x 50 fF cap_cmim to vcm), ib from the bias cell at trim
* code 11.

.include benches/models.inc
.include build/netlist/bias.spice
.include build/netlist/lna_core.spice
.include benches/electrode.inc
.param vdd=3.3

* supply and vcm
Vdd vdd 0 {vdd}
Vcm vcms 0 {vdd/2}
Rcm vcms vcm 1k

* bias cell, trim code 01011 through 1 kohm
Vhi hi 0 {vdd}
Rt4 t4 0 1k
Rt3 t3 hi 1k
Rt2 t2 0 1k
Rt1 t1 hi 1k
Rt0 t0 hi 1k
xbias vdd 0 t4 t3 t2 t1 t0 ib_lna ib_s2 ib_buf bias

* stand-ins for the bias diodes of stage2 and buffer
XMS2 ib_s2 ib_s2 0 0 sg13_hv_nmos w=1u l=2u ng=1 m=1
XMBF ib_buf ib_buf 0 0 sg13_hv_nmos w=1u l=2u ng=1 m=1

* electrode, bath at vcm
xel in vcm electrode

* amplifier
xlna vdd 0 in vcm ib_lna out fb lna_core

* the pseudo-resistor stacks run on picoamperes, as in every sign-off run
.options gmin=1e-15

* stage 2 input capacitor, 10 units of 50 fF to its virtual ground (vcm)
XC3_0 out vcm cap_cmim w=5.72u l=5.72u m=1
XC3_1 out vcm cap_cmim w=5.72u l=5.72u m=1
XC3_2 out vcm cap_cmim w=5.72u l=5.72u m=1
XC3_3 out vcm cap_cmim w=5.72u l=5.72u m=1
XC3_4 out vcm cap_cmim w=5.72u l=5.72u m=1
XC3_5 out vcm cap_cmim w=5.72u l=5.72u m=1
XC3_6 out vcm cap_cmim w=5.72u l=5.72u m=1
XC3_7 out vcm cap_cmim w=5.72u l=5.72u m=1
XC3_8 out vcm cap_cmim w=5.72u l=5.72u m=1
XC3_9 out vcm cap_cmim w=5.72u l=5.72u m=1

* loop break: series voltage and shunt current injection at fb
Vinj out brk dc 0 ac 1
Iinj 0 brk dc 0 ac 0
Vprobe brk fb dc 0

.control
op
ac dec 20 0.1 100meg
let vfb = v(brk)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 0.1 100meg

* Tv from the voltage run, Ti from the current run, T = (Tv Ti - 1) / (2 + Tv + Ti)
let tv = -(ac1.vfb + 1) / ac1.vfb
let ti = (1 - i(vprobe)) / i(vprobe)
let tloop = (tv * ti - 1) / (2 + tv + ti)
let tdb = db(tloop)
let tdeg = 180 / pi * cph(tloop)
meas ac ugf_hz when tdb=0 fall=last
meas ac phase_deg find tdeg at=ugf_hz
let pm_deg = 180 + phase_deg
let ugf_khz = ugf_hz / 1000
echo "pm_deg = $&pm_deg"
echo "ugf_khz = $&ugf_khz"
.endc
.end
