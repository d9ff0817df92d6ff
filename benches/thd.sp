* thd: distortion of the channel's output, 0.5 mV peak at 1 kHz
* Feeds the row thd. The sampler is held in track, so its 2 pF load the buffer
* throughout and no clock edge limits the time step. Harmonics 2 to 9 of v(cs)
* at 200 kS/s over the last 3 periods, the high-pass transient fitted out
* (benches/sampled.py).

.include models.inc
.param vdd=3.3 code=11
.include fixture.inc

Vdd vdd 0 {vdd}
.include clock_track.inc

Vsig bath vcm dc 0 sin(0 0.5m 1k)

.options method=gear abstol=1e-14 chgtol=1e-16
.save v(cs) v(xdut.o2) v(trk)

.control
tran 1u 3m 0 2u
wrdata tran.txt v(cs) v(xdut.o2) v(trk)
.endc
.end
