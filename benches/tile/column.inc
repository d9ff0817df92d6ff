* ----------------------------------------------------------------------------
* column.inc: a column line of the tile, its reset, and colbuf's bias input
* ----------------------------------------------------------------------------
* The deck defines .param vdd, the supply Vdd, the column buffer on col, the
* source standing for the driving channel's buffer (node chb), and the
* clocks rx/rxb (readout switch of the driving unit) and colrst/colrstb.
* - vcmr, the column and ADC reset reference: a vdd/2 source through 1 kohm;
* - the column line: 4 units x 400 um of Metal3 (0.25 pF) and the readout
*   switches of its four units, the driving one clocked and three held open,
*   each an sg13_hv transmission gate of 2/0.45 and 4/0.4 (the unit's rx
*   switch, not drawn yet: about 3 kohm); the column reset, the same gate
*   to vcmr;
* - colbuf's bias: one output of the tile bias's PMOS mirror, 1 uA into ib
*   through the meter Vib.

Vcmr vcmrs 0 {vdd/2}
Rcmr vcmrs vcmr 1k

* the driving unit's readout switch
XMRXN chb rx col 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XMRXP chb rxb col vdd sg13_hv_pmos w=4u l=0.4u ng=1 m=1

* the three other units' readout switches, open, their channels at vdd/2
Vchq chq 0 {vdd/2}
XMQ1N chq 0 col 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XMQ1P chq vdd col vdd sg13_hv_pmos w=4u l=0.4u ng=1 m=1
XMQ2N chq 0 col 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XMQ2P chq vdd col vdd sg13_hv_pmos w=4u l=0.4u ng=1 m=1
XMQ3N chq 0 col 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XMQ3P chq vdd col vdd sg13_hv_pmos w=4u l=0.4u ng=1 m=1

* column reset to vcmr
XMCRN vcmr colrst col 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XMCRP vcmr colrstb col vdd sg13_hv_pmos w=4u l=0.4u ng=1 m=1

* 1600 um of Metal3
XCCOL col 0 cparasitic C=250f

* tile bias mirror output: 1 uA reference into a diode, the output to ib
Iref ibd 0 1u
XMIBD ibd ibd vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMIBO ibm ibd vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
Vib ibm ib 0
