* ----------------------------------------------------------------------------
* fixture.inc: the channel among its real neighbours
* ----------------------------------------------------------------------------
* The bench defines the supply Vdd, the signal source Vsig from vcm to the
* bath, the sampler clocks trk trkb hold holdb, and .param code (the trim word).
* The settle pin rst is high while settle_op.inc solves the settled operating
* point, then low unless the bench sets the rst_* parameters after this file:
* rst_dc for an operating point, and in a transient a pulse from rst_from to
* rst_to at rst_at, rst_width long.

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

* settle pin through 1 kohm from its own source: high for the settled
* operating point (settled = 0), then low by default
.include settle_op.inc
.param rst_dc=0 rst_from=0 rst_to=0 rst_at=1 rst_edge=5n rst_width=1
Vrst rsts 0 dc {settled == 1 ? rst_dc : vdd} PULSE({rst_from} {rst_to} {rst_at} {rst_edge} {rst_edge} {rst_width} 1e3)
Rrst rsts rst 1k

* the channel
xdut vdd 0 in vcm out rst t4 t3 t2 t1 t0 channel

* column ADC sampling load
xsmp vdd 0 out vcm trk trkb hold holdb cs sampler
