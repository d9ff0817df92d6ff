* loop_buffer: loop gain of the buffer in unity-gain feedback (Tian)
* Feeds the row buffer_stability. buffer_core with its loop broken between
* out and fb, out loaded by the sampler held in track (2 pF), ib from the bias
* cell at trim code 11, input at vcm.

.include benches/models.inc
.include build/netlist/bias.spice
.include build/netlist/buffer.spice
.include benches/sampler.inc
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

* stand-ins for the bias diodes of lna and stage2
XMLNA ib_lna ib_lna vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
XMS2 ib_s2 ib_s2 0 0 sg13_hv_nmos w=1u l=2u ng=1 m=1

* amplifier, input at vcm
Rin vcm in 1k
xbuf vdd 0 in ib_buf out fb buffer_core

* sampler held in track
Vtrk   trk   0 {vdd}
Vtrkb  trkb  0 0
Vhold  hold  0 0
Vholdb holdb 0 {vdd}
xsmp vdd 0 out vcm trk trkb hold holdb cs sampler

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
