* function: the whole channel, electrode in, sampled output out
* Feeds the rows function_tt and function. A 0.5 mV peak 1 kHz sine through the
* electrode; gain of the held samples and the buffer's settling error at the end
* of each track phase (benches/sampled.py).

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
