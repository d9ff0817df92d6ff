* ac: gain, lower and upper corners, first-stage pole, at trim code 11
* Feeds the rows gain, gain_spread, lower_corner(_band) and lna_pole. Electrode
* at the input, sampler held in track (2 pF on the buffer), .ac from 0.1 Hz.

.include models.inc
.param vdd=3.3 code=11
.include fixture.inc

Vdd vdd 0 {vdd}
.include clock_track.inc

Vsig bath vcm dc 0 ac 1

.control
ac dec 40 0.1 10meg
let gout = vdb(out)
let g1 = vdb(xdut.o1)
meas ac gain_db find gout at=1k
meas ac g1_db find g1 at=1k
let gcut = gain_db - 3
let g1cut = g1_db - 3
meas ac fl_hz when gout=gcut rise=1
meas ac fh_hz when gout=gcut fall=last
meas ac f1_hz when g1=g1cut fall=last
let fh_khz = fh_hz / 1000
let f1_khz = f1_hz / 1000
print gain_db fl_hz fh_khz f1_khz
wrdata response.txt vdb(out) vdb(xdut.o1)
.endc
.end
