* ----------------------------------------------------------------------------
* fixture.inc: the channel among its real neighbours
* ----------------------------------------------------------------------------
* The bench defines the supply Vdd, the signal source Vsig from vcm to the
* bath, the sampler clocks trk trkb hold holdb, and .param code (the trim word).

.include ../spice/channel.spice
.include electrode.inc
.include sampler.inc

* vcm and the bath, one source through 1 kohm
Vcm vcms 0 {vdd/2}
Rcm vcms vcm 1k

* electrode, bath side driven by Vsig
xel in bath electrode

* trim pins, static logic through 1 kohm
.param t4v={vdd*floor(code/16)} t3v={vdd*(floor(code/8)-2*floor(code/16))}
.param t2v={vdd*(floor(code/4)-2*floor(code/8))} t1v={vdd*(floor(code/2)-2*floor(code/4))}
.param t0v={vdd*(code-2*floor(code/2))}
Vt4 t4s 0 {t4v}
Vt3 t3s 0 {t3v}
Vt2 t2s 0 {t2v}
Vt1 t1s 0 {t1v}
Vt0 t0s 0 {t0v}
Rt4 t4s t4 1k
Rt3 t3s t3 1k
Rt2 t2s t2 1k
Rt1 t1s t1 1k
Rt0 t0s t0 1k

* the channel
xdut vdd 0 in vcm out t4 t3 t2 t1 t0 channel

* Newton starts from the channel's operating point at tt: from ngspice's own
* start, gmin stepping takes most of each run and fails in some mismatch samples.
.include guesses.inc

* column ADC sampling load
xsmp vdd 0 out vcm trk trkb hold holdb cs sampler
