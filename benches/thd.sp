* thd: distortion of the held samples, 0.5 mV peak at 1 kHz
* Feeds the row thd. Harmonics 2 to 9 of the samples on the 2 pF capacitor over
* the last 3 periods, the high-pass transient fitted out (benches/sampled.py).

.include models.inc
.param vdd=3.3 code=11
.include fixture.inc

Vdd vdd 0 {vdd}
.include clock_run.inc

Vsig bath vcm dc 0 sin(0 0.5m 1k)

.options method=gear reltol=1e-4
.save v(cs) v(xdut.o2) v(trk)

.control
tran 20n 3m 0 100n
wrdata tran.txt v(cs) v(xdut.o2) v(trk)
.endc
.end
