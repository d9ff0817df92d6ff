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

* trim pins
.include trim_pins.inc

* the channel
xdut vdd 0 in vcm out t4 t3 t2 t1 t0 channel

* Newton starts from the channel's operating points at the sign-off corners:
* from ngspice's own start, gmin stepping takes most of each run and fails in
* some mismatch samples.
.include guesses.inc

* column ADC sampling load
xsmp vdd 0 out vcm trk trkb hold holdb cs sampler
