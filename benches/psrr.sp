* psrr: supply rejection of the channel at 1 kHz and 50 kHz
* A datasheet record that feeds no row. Gain from the source behind the
* electrode to out over gain from a source on vdd to out, at trim code 11,
* sampler held in track (2 pF on the buffer). vcm, the bath, the trim pins and
* the sampler's gates come from their own quiet sources, so that only the
* channel's vdd pin carries the ripple. psrr.txt holds the ratio in dB.

.include models.inc
.param vdd=3.3 code=11
.include fixture.inc

Vdd vdd 0 dc {vdd} ac 0
.include clock_track.inc

Vsig bath vcm dc 0 ac 1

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

let psrr_1k_db = ac1.sig_1k_db - vdd_1k_db
let psrr_50k_db = ac1.sig_50k_db - vdd_50k_db
print psrr_1k_db psrr_50k_db
let psrr_db = db(ac1.v(out)) - vdb(out)
wrdata psrr.txt psrr_db
.endc
.end
