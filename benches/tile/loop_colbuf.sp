* loop_colbuf: loop gain of the column buffer (Tian)
* Feeds the rows colbuf_stability (pm_deg) and colbuf_gbw (ugf_mhz).
* colbuf_core with its loop broken between out and fb, voltage and current
* injected in turn, 100 points a decade. ib: the tile bias's ib_col0, its
* other outputs loaded as in the tile (column.inc). Input: the column line
* (column.inc) with the driving unit's readout switch closed onto a vdd/2
* source behind 1 kohm (the channel's buffer at rest), the three other
* units' switches and the column reset open; load: the column ADC's sampler
* (benches/sampler.inc, reset to vcmr) held in track, its switch closed onto
* 2 pF.

.include ../models.inc
.param vdd=3.3
.include ../../build/netlist/colbuf.spice
.include ../../build/netlist/tbias.spice
.include ../sampler.inc

Vdd vdd 0 {vdd}
Vdds vdds 0 {vdd}

* the channel's buffer at rest, through the closed readout switch
Vch chs 0 {vdd/2}
Rch chs chb 1k
Vrx rx 0 {vdd}
Vrxb rxb 0 0
Vcr colrst 0 0
Vcrb colrstb 0 {vdd}
.include column.inc

xcore vdds 0 col ib lout lfb colbuf_core

* the ADC in track
Vtrk   trk   0 {vdd}
Vtrkb  trkb  0 0
Vhold  hold  0 0
Vholdb holdb 0 {vdd}
xadc vdd 0 lout vcmr trk trkb hold holdb cs sampler

* loop break
Vinj lout brk dc 0 ac 1
Iinj 0 brk dc 0 ac 0
Vprobe brk lfb dc 0

.control
op
ac dec 100 1 1g
let vfb = v(brk)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 100 1 1g
* Tv from the voltage run, Ti from the current run, T = (Tv Ti - 1) / (2 + Tv + Ti)
let tv = -(ac1.vfb + 1) / ac1.vfb
let ti = (1 - i(vprobe)) / i(vprobe)
let tloop = (tv * ti - 1) / (2 + tv + ti)
let tdb = db(tloop)
let tdeg = 180 / pi * cph(tloop)
meas ac ugf_hz when tdb=0 fall=last
meas ac phase_deg find tdeg at=ugf_hz
let pm_deg = 180 + phase_deg
let ugf_mhz = ugf_hz / 1e6
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
