* ----------------------------------------------------------------------------
* column.inc: a column line of the tile, its reset, and colbuf's bias input
* ----------------------------------------------------------------------------
* The deck defines .param vdd, the supply Vdd, includes the tile bias
* (build/netlist/tbias.spice), puts the column buffer on col with its ib,
* the source standing for the driving channel's buffer (node chb), and the
* clocks rx/rxb (readout switch of the driving unit) and colrst/colrstb.
* The devices are the tile's (spice/tile.spice, spice/unit.spice):
* - vcmr, the column and ADC reset reference: a vdd/2 source through 1 kohm;
* - the column line: its wire, 240 fF, and the readout switches of its four
*   units, the driving one clocked and three held open, each the unit's
*   sg13_hv transmission gate of 1/0.45 and 2/0.4; the column reset, the
*   same gate to vcmr;
* - colbuf's bias: output ib_col0 of the tile bias (tbias), whose current
*   follows the corner (0.82 to 1.30 uA), into ib through the meter Vib.
*   Its other outputs carry the loads that the tile gives them: ib_col1..3
*   a column buffer's ib diode (colbuf_core MB0, 4/4 of 4 fingers), and
*   ib_stim0..15 an enabled stimulation unit's ib input (stim_core: the en
*   switch MSW 1/0.45 into the diode MB0 4/4 of 4 fingers). Each output is
*   a mirror branch of its own, so these loads only set the outputs' own
*   voltages, as in the tile.

Vcmr vcmrs 0 {vdd/2}
Rcmr vcmrs vcmr 1k

* the driving unit's readout switch
XMRXN chb rx col 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMRXP chb rxb col vdd sg13_hv_pmos w=2u l=0.4u ng=1 m=1

* the three other units' readout switches, open, their channels at vdd/2
Vchq chq 0 {vdd/2}
XMQ1N chq 0 col 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMQ1P chq vdd col vdd sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XMQ2N chq 0 col 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMQ2P chq vdd col vdd sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XMQ3N chq 0 col 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMQ3P chq vdd col vdd sg13_hv_pmos w=2u l=0.4u ng=1 m=1

* column reset to vcmr
XMCRN vcmr colrst col 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMCRP vcmr colrstb col vdd sg13_hv_pmos w=2u l=0.4u ng=1 m=1

* the column's wire, as XCW0 of the tile
XCCOL col 0 cparasitic C=240f

* the tile bias, ib_col0 to this column's buffer
xtb vdd 0 is0 is1 is2 is3 is4 is5 is6 is7 is8 is9 is10 is11 is12 is13 is14 is15
+ ibm ic1 ic2 ic3 tbias
Vib ibm ib 0

* the other three column buffers' ib diodes
.subckt column_ibcol d
XMB0 d d 0 0 sg13_hv_nmos w=4u l=4u ng=4 m=1
.ends column_ibcol
xic1 ic1 column_ibcol
xic2 ic2 column_ibcol
xic3 ic3 column_ibcol

* the sixteen stimulation units' ib inputs, enabled
.subckt column_ibstim d vdd
XMSW d vdd nb 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMB0 nb nb 0 0 sg13_hv_nmos w=4u l=4u ng=4 m=1
.ends column_ibstim
xis0 is0 vdd column_ibstim
xis1 is1 vdd column_ibstim
xis2 is2 vdd column_ibstim
xis3 is3 vdd column_ibstim
xis4 is4 vdd column_ibstim
xis5 is5 vdd column_ibstim
xis6 is6 vdd column_ibstim
xis7 is7 vdd column_ibstim
xis8 is8 vdd column_ibstim
xis9 is9 vdd column_ibstim
xis10 is10 vdd column_ibstim
xis11 is11 vdd column_ibstim
xis12 is12 vdd column_ibstim
xis13 is13 vdd column_ibstim
xis14 is14 vdd column_ibstim
xis15 is15 vdd column_ibstim
