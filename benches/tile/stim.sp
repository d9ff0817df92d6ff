* stim: stimulation steps at the electrode, and the unit's supply current
* Feeds stim_function_tt and stim_function (settle_us), stim_peak (peak_ma),
* stim_iq (iq_en_ua) and stim_iq_off (iq_dis_na). Load (stim_load.inc): the
* real electrode with its bath at vdd/2 behind 1 kohm, the channel's input in
* settle mode, 50 fF of lead. Stimulus: the stimulation line from the 8-bit
* DAC's 1 kohm with 20 ns edges and 1 pF of line; en and tx high from the
* start (the operating point); the line steps from vcm to vcm + 1 V at 5 us,
* back to vcm at 25 us, to vcm - 1 V at 45 us, and from there to vcm + 1 V at
* 65 us (a biphasic pulse's phase change, 2 V); tx falls at 85 us, en at
* 86 us, and the disabled current is read at 100 us.
*
* settle_us: the worst of the three 1 V steps, from the step until v(e) stays
* within 8 mV of the line. peak_ma: the lesser of the current that the unit
* sources and sinks into a 1 kohm overload from e to vdd/2 with the line at
* vcm + 1 V and vcm - 1 V (operating points after the transient); the steps'
* own peak electrode current is printed as istep_ma (a 1 V step can draw no
* more than 1 V over Rs + 1 kohm, 0.17 mA). iq_en_ua: supply and ib current,
* enabled, line at vcm (2-4.5 us). iq_dis_na: the same with en = tx = 0
* (98-100 us), from the transient.

.include ../models.inc
.param vdd=3.3
.include ../../build/netlist/stim.spice
.include ../../spice/channel.spice
.include ../electrode.inc

Vdd vdd 0 {vdd}
Vdds vdds 0 {vdd}

* the DAC on the stimulation line
.param v0={vdd/2} vp={vdd/2+1} vn={vdd/2-1}
Vdac sins 0 dc {v0} PWL(0 {v0} 5u {v0} 5.02u {vp} 25u {vp} 25.02u {v0} 45u {v0} 45.02u {vn}
+ 65u {vn} 65.02u {vp})
Rdac sins sin 1k
XCLINE sin 0 cparasitic C=1p

* en and tx from the level shifters, 5 ns edges, 1 kohm
Ven ens 0 dc {vdd} PWL(0 {vdd} 86u {vdd} 86.005u 0)
Ren ens en 1k
Vtx txs 0 dc {vdd} PWL(0 {vdd} 85u {vdd} 85.005u 0)
Rtx txs tx 1k

xstim vdds 0 ib sin en tx e stim
.include stim_load.inc

* overload for the drive figure: open during the transient
Rpk e pk 1e12
Vpk pk 0 {vdd/2}

.options method=gear reltol=1e-4
.csparam vpos={vdd/2+1}
.csparam vmid={vdd/2}
.csparam vneg={vdd/2-1}
.save v(e) v(sin) i(vdds) i(vib) i(vbath)

.control
tran 10n 100u 0 20n
let err = abs(v(e) - v(sin))
meas tran t1 when err=0.008 fall=last from=5u to=24.9u
meas tran t2 when err=0.008 fall=last from=25u to=44.9u
meas tran t3 when err=0.008 fall=last from=45u to=64.9u
meas tran t4 when err=0.008 fall=last from=65u to=84.9u
let s1 = t1 - 5u
let s2 = t2 - 25u
let s3 = t3 - 45u
let s12 = (s1 + s2 + abs(s1 - s2)) / 2
let settle_us = 1e6 * (s12 + s3 + abs(s12 - s3)) / 2
let settle_fs_us = 1e6 * (t4 - 65u)
let itot = -i(vdds) + i(vib)
meas tran iq_en avg itot from=2u to=4.5u
meas tran iq_dis avg itot from=98u to=100u
let iq_en_ua = iq_en * 1e6
let iq_dis_na = iq_dis * 1e9
let iel = abs(i(vbath))
meas tran istep max iel from=5u to=85u
let istep_ma = istep * 1e3
print settle_us settle_fs_us iq_en_ua iq_dis_na istep_ma
* drive: 1 kohm overload at vcm + 1 V and vcm - 1 V
alter rpk = 1k
alter vdac dc = $&vpos
op
let isrc = (v(e) - vmid) / 1k
alter vdac dc = $&vneg
op
let isnk = (vmid - v(e)) / 1k
let ilow = op1.isrc
let peak_ma = 1e3 * (ilow + isnk - abs(ilow - isnk)) / 2
print peak_ma
.endc
.end
