* loop_stage2: loop gain of stage 2 in its capacitive feedback (Tian)
* Feeds the row stage2_stability. stage2_core with its loop broken between
* out and fb, out loaded by 0.2 pF of cap_cmim for the buffer input, in held
* at vcm, ib from the bias cell at trim code 11.

.include benches/models.inc
.include build/netlist/bias.spice
.include build/netlist/stage2.spice
.param vdd=3.3

* Each pseudo-resistor element conducts about 7 pS: the simulator's default
* gmin of 1 pS at every node would swamp the stack, so gmin is lowered.
.options gmin=1e-15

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

* stand-ins for the bias diodes of lna and buffer
XMLNA ib_lna ib_lna vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
XMBUF ib_buf ib_buf 0 0 sg13_hv_nmos w=1u l=2u ng=1 m=1

* amplifier, input held at vcm
Vsig in vcm dc 0
xs2 vdd 0 in vcm ib_s2 out fb stage2_core

* buffer input
XCL out 0 cap_cmim w=11.5u l=11.5u m=1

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
meas ac ugf_hz when tdb=0 fall=1
meas ac phase_deg find tdeg at=ugf_hz
let pm_deg = 180 + phase_deg
let ugf_khz = ugf_hz / 1000
echo "pm_deg = $&pm_deg"
echo "ugf_khz = $&ugf_khz"
.endc
.end
