* function: the whole channel, electrode in, sampled output out
* Feeds the rows function_tt and function. A 0.5 mV peak 1 kHz sine through the
* electrode; gain of the held samples and the buffer's settling error at the end
* of each track phase over the last signal period (benches/sampled.py).
* The sampler is held in track for the first 4 ms, while the high-pass
* transient decays at large time steps, then clocked for 1.05 ms: the first
* 50 us let the clocked state set in, and the held samples of the last 1 ms are
* fitted. Every clocked period costs about 150 time points.

.include models.inc
.param vdd=3.3 code=11 tclock=4m
.include fixture.inc

Vdd vdd 0 {vdd}
.include clock_late.inc

Vsig bath vcm dc 0 sin(0 0.5m 1k)

.options method=gear abstol=1e-14 chgtol=1e-16
.save v(cs) v(xdut.o2) v(trk)

.control
tran 20n 5.05m 0 1u
wrdata tran.txt v(cs) v(xdut.o2) v(trk)
.endc
.end
