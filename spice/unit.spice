* ----------------------------------------------------------------------------
* unit.spice: one electrode's unit of the tile: recording channel,
* stimulation unit and readout switch
* ----------------------------------------------------------------------------
* Ports: vdd vss vcm sin e col ib_stim rst t4 t3 t2 t1 t0 en tx rx
*   e        the electrode pin: the channel's input and the stimulation
*            unit's output, sensed at the electrode side of its tx switch
*   sin      the tile's stimulation line, shared by the sixteen units (the
*            plan's port list leaves it out; the stimulation unit needs it)
*   col      the unit's column line
*   ib_stim  the stimulation unit's bias, one output of the tile bias
*   rst, t4..t0, en, tx, rx: 3.3 V logic from the level shifters

.include channel.spice

.subckt unit vdd vss vcm sin e col ib_stim rst t4 t3 t2 t1 t0 en tx rx

* the unit's taps of the shared lines vcm and sin: 1 kohm of rppd each
* (w 1 um, 3.8 squares; the drawn line's own resistance is of this order).
* Each unit's reference then has a node of its own. Without it, sixteen
* channels' input-pair gates on one vcm node made ngspice's KLU solver take
* about 19 Newton iterations a time point instead of 2 (Design failures,
* Tile, note 1). In the band, 1 kohm adds 4 nV/rtHz, 0.9 uVrms over 50 kHz,
* as the fixture's own 1 kohm of vcm source does.
XRVCM  vcm vcmu vss rppd w=1e-6 l=3.8e-6 m=1 b=0
XRSIN  sin sinu vss rppd w=1e-6 l=3.8e-6 m=1 b=0

* the recording channel: electrode in, buffered band-pass out on o
xch    vdd vss e vcmu o rst t4 t3 t2 t1 t0 channel

* the stimulation unit: unity-gain class-AB buffer, tx switch to e
xstim  vdd vss ib_stim sinu en tx e stim

* readout switch onto the column line, closed for one slot in four.
* Ron about 3 kohm at mid-rail (tt): with the column's 0.3 pF, 1 ns, far
* inside the slot's 1.09 us. Minimum widths keep its charge on the column,
* which the column reset clears, and off the channel's output.
XRXN   o rx  col vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XRXP   o rxb col vdd sg13_hv_pmos w=2u l=0.4u ng=1 m=1
* rxb for the PMOS half: the least inverter
XRIN   rxb rx vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XRIP   rxb rx vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1

* wiring from the channel's buffer to the switch, inside the unit
XCO    o vss cparasitic C=5f

.ends unit
