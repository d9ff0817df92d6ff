* ----------------------------------------------------------------------------
* stim_load.inc: the stimulation unit's surroundings in the tile
* ----------------------------------------------------------------------------
* The deck defines .param vdd, the supply Vdd, the unit's own supply vdds
* (a meter for its current), the line sin, and the unit as xstim (or its core)
* on e. This file brings the rest:
* - the bias input: one output of the tile bias's PMOS mirror bank, 1 uA
*   sourced from vdd into ib through the meter Vib (its output rises to vdd
*   when en opens the cell's diode);
* - the real electrode on e, its bath held at vdd/2 by the bath's own
*   reference electrode, 1 kohm to a vdd/2 source;
* - the channel's input on e, in settle mode (rst high throughout, as during
*   stimulation), trim code 11, vcm from its own vdd/2 source through 1 kohm;
* - 50 fF of lead from the unit to the electrode's pad.

.param code=11

* tile bias mirror output: 1 uA reference into a diode, the output to ib
Iref ibd 0 1u
XMIBD ibd ibd vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMIBO ibm ibd vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
Vib ibm ib 0

* the bath and its reference electrode
Vbath baths 0 {vdd/2}
Rbath baths bath 1k
xel e bath electrode
XCLEAD e 0 cparasitic C=50f

* the channel, its input on e, in settle mode
Vcm vcms 0 {vdd/2}
Rcm vcms vcm 1k
.include ../trim_pins.inc
Vrst rsts 0 {vdd}
Rrst rsts rst 1k
xdut vdd 0 e vcm cout rst t4 t3 t2 t1 t0 channel
