* loop_stim: loop gain of the stimulation buffer, broken inside the unit (Tian)
* Feeds the row stim_stability. stim_core with its selector output sel and
* the pairs' input fb apart, tx closed (fb sensed at e), the line at vcm
* from the DAC's 1 kohm; load (stim_load.inc): tx, the real electrode with its
* bath at vdd/2 behind 1 kohm, the channel's input in settle mode, 50 fF of
* lead. Prints pm_deg and ugf_mhz with tx closed, and the same with tx open
* (pm_open_deg, ugf_open_mhz: the buffer holding its own output).

.include ../models.inc
.param vdd=3.3
.include ../../build/netlist/stim.spice
.include ../../spice/channel.spice
.include ../electrode.inc

Vdd vdd 0 {vdd}
Vdds vdds 0 {vdd}

* the line at vcm, en and tx high, through their source impedances
Vdac sins 0 {vdd/2}
Rdac sins sin 1k
XCLINE sin 0 cparasitic C=1p
Ven ens 0 {vdd}
Ren ens en 1k
Vtx txs 0 {vdd}
Rtx txs tx 1k

* the unit, its loop open between sel (driven from e) and fb
xcore vdds 0 ib sin en tx e lsel lfb stim_core
.include stim_load.inc

* loop break: series voltage and shunt current injection, both zero at DC
Vinj lsel brk dc 0 ac 1
Iinj 0 brk dc 0 ac 0
Vprobe brk lfb dc 0

.control
* tx closed
op
ac dec 20 1 1g
let vfb = v(brk)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 1 1g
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
* tx open: the buffer senses its own output
alter vtx dc = 0
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
op
ac dec 20 1 1g
let vfbo = v(brk)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 1 1g
let tvo = -(ac3.vfbo + 1) / ac3.vfbo
let tio = (1 - i(vprobe)) / i(vprobe)
let tloopo = (tvo * tio - 1) / (2 + tvo + tio)
let tdbo = db(tloopo)
let tdego = 180 / pi * cph(tloopo)
meas ac ugf_open_hz when tdbo=0 fall=last
meas ac phase_open_deg find tdego at=ugf_open_hz
let pm_open_deg = 180 + phase_open_deg
let ugf_open_mhz = ugf_open_hz / 1e6
echo "pm_open_deg = $&pm_open_deg"
echo "ugf_open_mhz = $&ugf_open_mhz"
.endc
.end
