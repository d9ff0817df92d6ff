* psrr: supply and reference rejection of the channel at 1 kHz and 50 kHz
* Feeds the row psrr (psrr_db, the lower of psrr_1k_db and psrr_50k_db); the
* vcm rejection is printed beside it and gates nothing. Trim code 11, sampler
* held in track (2 pF on the buffer). Each rejection is the gain from the
* source behind the electrode to out over the gain from a unit ripple to out,
* the ripple on one pin alone: first the channel's vdd, then its vcm. The
* bath is held by a source of its own, as in the array, where a reference
* electrode holds it; vdd and vcm otherwise come from their own quiet sources,
* and so do the trim pins and the sampler's gates. psrr.txt holds the supply
* rejection against frequency in dB.

.include models.inc
.param vdd=3.3 code=11
.include fixture.inc

Vdd vdd 0 dc {vdd} ac 0
.include clock_track.inc

* bath at vdd/2 from its own source; the signal rides on it
Vbath bq 0 {vdd/2}
Vsig bath bq dc 0 ac 1

.control
* electrode to out
ac dec 20 100 1meg
meas ac sig_1k_db find vdb(out) at=1k
meas ac sig_50k_db find vdb(out) at=50k

* vdd to out
alter @vsig[acmag] = 0
alter @vdd[acmag] = 1
ac dec 20 100 1meg
meas ac vdd_1k_db find vdb(out) at=1k
meas ac vdd_50k_db find vdb(out) at=50k
let psrr_curve_db = db(ac1.v(out)) - vdb(out)
wrdata psrr.txt psrr_curve_db

* vcm to out
alter @vdd[acmag] = 0
alter @vcm[acmag] = 1
ac dec 20 100 100k
meas ac vcm_in_1k_db find vdb(out) at=1k
meas ac vcm_in_50k_db find vdb(out) at=50k

let psrr_1k_db = ac1.sig_1k_db - ac2.vdd_1k_db
let psrr_50k_db = ac1.sig_50k_db - ac2.vdd_50k_db
let psrr_db = (psrr_1k_db + psrr_50k_db - abs(psrr_1k_db - psrr_50k_db)) / 2
let vcm_1k_db = ac1.sig_1k_db - vcm_in_1k_db
let vcm_50k_db = ac1.sig_50k_db - vcm_in_50k_db
print psrr_1k_db psrr_50k_db psrr_db vcm_1k_db vcm_50k_db
.endc
.end
