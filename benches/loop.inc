* ----------------------------------------------------------------------------
* loop.inc: channel surroundings, Tian loop break and loop-gain measures
* ----------------------------------------------------------------------------
* The deck instantiates the four blocks as the channel does, as xdut with
* the channel's own instance names inside (so that settle_op.inc's node list
* holds), with the amplifier under test as its *_core cell whose output is
* the port lout and whose feedback input is the port lfb, and the sampler on
* the buffer's output. The loop is broken between lout and lfb by a series
* voltage and a shunt current injection; both are zero at DC, so the
* operating point is the channel's, solved in settle mode first.

* vcm and the bath, one source through 1 kohm
Vcm vcms 0 {vdd/2}
Rcm vcms vcm 1k

* electrode, bath at vcm
xel in vcm electrode

* trim pins at code 11 (01011), static logic through 1 kohm
Vhi hi 0 {vdd}
Rt4 t4 0 1k
Rt3 t3 hi 1k
Rt2 t2 0 1k
Rt1 t1 hi 1k
Rt0 t0 hi 1k

* settle pin through 1 kohm: high for the settled operating point
* (settled = 0), then low unless the deck sets rst_level
.include settle_op.inc
.param rst_level=0
Vrst rsts 0 {settled == 1 ? rst_level : vdd}
Rrst rsts rst 1k

* sampler held in track
Vtrk   trk   0 {vdd}
Vtrkb  trkb  0 0
Vhold  hold  0 0
Vholdb holdb 0 {vdd}

* loop break
Vinj lout brk dc 0 ac 1
Iinj 0 brk dc 0 ac 0
Vprobe brk lfb dc 0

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

* the last fall through 0 dB is the unity-gain frequency
meas ac ugf_hz when tdb=0 fall=last
meas ac phase_deg find tdeg at=ugf_hz
let pm_deg = 180 + phase_deg
let ugf_khz = ugf_hz / 1000
echo "pm_deg = $&pm_deg"
echo "ugf_khz = $&ugf_khz"
.endc
