.. --------------------------------------------------------------------------
.. stim_colbuf.rst: datasheet of the stimulation unit and the column buffer
.. --------------------------------------------------------------------------

Stimulation unit and column buffer of the 4 x 4 tile
====================================================

Both cells are schematics (sg13_hv MOS, cap_cmim, estimated wire loads as
cparasitic); neither is drawn yet. Figures from ``signoff sim
signoff/tile.toml BENCH --corner C`` on this branch's first cut.

stim (xschem/stim.sch, core xschem/stim_core.sch)
-------------------------------------------------

A unity-gain class-AB buffer in the style of "CMOS microelectrode array for
the monitoring of electrogenic cells" (Fig. 6), which copies the stimulation
line onto the electrode through its own transmission gate tx. Unlike that
buffer it has complementary input pairs (the line spans vcm +- 1 V at 3.0 V)
with a folded summing cascode and a floating class-AB control (the channel's
buffer's topology at a fifth of its bias), and its feedback is taken at the
electrode side of tx (design review, finding 23): a selector switched by tx
feeds the pairs from e while tx is closed and from the buffer's own output
while it is open, so that the output holds the line and closing tx kicks
nothing.

======  ======  =======================================================
pin     type    description
======  ======  =======================================================
vdd     supply  3.0 to 3.6 V
vss     supply  0 V
ib      input   1 uA from a PMOS mirror output of the tile bias, into an
                NMOS diode; open (no current) with en low
sin     input   stimulation line, shared by the 16 units, 0.5 to 2.5 V at
                vdd 3.0 V
en      input   3.3 V logic, high: enabled; low: no current from vdd or ib
tx      input   3.3 V logic, high: e driven and sensed
e       inout   electrode pin
======  ======  =======================================================

Safe state en = 0, tx = 0. Complements made inside by sg13_hv inverters.

Default conditions (benches/tile/stim.sp, loop_stim.sp): the real electrode
(benches/electrode.inc) with its bath at vdd/2 behind 1 kohm, the channel's
input in settle mode (rst high, trim code 11), 50 fF of lead, the line from the
DAC's 1 kohm with 20 ns edges and 1 pF. ib is an ideal 1 uA at every corner.
From the tile bias (0.82 to 1.30 uA) the unit's currents scale with it, and
at ff_hot its enabled current fails stim_iq's 3 uA.

======================  =======  =======  =======  =========  ============================================================
figure                  tt       ss_cold  ff_hot   limit      row
======================  =======  =======  =======  =========  ============================================================
settle_us (1 V, 8 mV)   2.92     3.88     2.58     <= 8.3     stim_function(_tt)
settle_fs_us (2 V)      5.55     6.63     5.12     printed
pm_deg (tx closed)      70.9     71.6     71.5     >= 60      stim_stability
ugf_mhz (tx closed)     0.62     0.58     0.56     printed
pm_open_deg (tx open)   83.1     83.5     82.0     printed
peak_ma (1 kohm, +-1V)  1.00     0.84     1.00     >= 0.3     stim_peak
istep_ma (in steps)     0.20     0.19     0.21     printed
iq_en_ua                2.68     2.55     2.85     <= 3       stim_iq, at ib = 1 uA; failing at ff_hot from the tile bias
iq_dis_na               0.12     0.11     0.33     <= 10      stim_iq_off
======================  =======  =======  =======  =========  ============================================================

peak_ma at tt and ff_hot is the 1 mA that the 1 kohm overload asks for: the
unit holds e at vcm +- 1 V into it; at ss_cold (3.0 V) it gives 0.84 mA.
A 1 V step cannot draw more than 1 V over Rs and the bath's 1 kohm
(0.17 mA); istep_ma is the steps' own peak.

.. image:: stim_steps.png

colbuf (xschem/colbuf.sch, core xschem/colbuf_core.sch)
-------------------------------------------------------

The channel's buffer's topology (complementary pairs, summing cascode,
floating class-AB control, cascoded Miller compensation). The input pairs
(3/3 NMOS, 6/3 PMOS) run in moderate inversion on tails of 0.75 ib, so that
a given unity-gain frequency costs less compensation and the slew, tail
current over capacitor, is 1.8 times that of weak-inversion pairs. The
compensation sits mostly on the NMOS cascode's source (0.42 pF), which sets
the crossover; 0.05 pF on the PMOS side steadies slews. Fold sinks of 1.5 ib;
the output's quiescent current is 1.3 uA at tt.

======  ======  =======================================================
pin     type    description
======  ======  =======================================================
vdd     supply  3.0 to 3.6 V
vss     supply  0 V
ib      input   one PMOS mirror output of the tile bias, into an NMOS
                diode: 1.007, 0.823 and 1.301 uA at tt, ss_cold, ff_hot
in      input   column line, vdd/2 +- 1 V
out     output  to the column ADC's sampling switch and 2 pF
======  ======  =======================================================

Default conditions (benches/tile/colbuf.sp, loop_colbuf.sp, column.inc): ib
from the tile bias's own netlist, its other outputs loaded as in the tile;
the column line of 240 fF with four readout gates of 1/0.45 and 2/0.4 and
its reset gate to vcmr (1 kohm); the column ADC as benches/sampler.inc reset
to vcmr, clocked in 800 kHz slots (reset in the first 156 ns, track for the
other seven periods). Figures from ``signoff sim signoff/tile.toml
loop_colbuf colbuf --corner C``.

=====================  =======  =======  =======  =========  ==================
figure                 tt       ss_cold  ff_hot   limit      row
=====================  =======  =======  =======  =========  ==================
pm_deg                 77.8     80.0     68.9     >= 60      colbuf_stability
ugf_mhz                3.83     3.13     4.54     >= 3       colbuf_gbw
settle_err_mv          0.95     0.62     1.31     <= 3.9     colbuf_settle
power_uw               27.8     21.2     38.2     <= 40      colbuf_power
=====================  =======  =======  =======  =========  ==================

settle_err_mv's limit is half an LSB of the column ADC's 8 bits over 2 V.
Under mismatch the sampled error is mostly the buffer's input offset (hand
runs of its operating point, 12 mismatch samples at tt: sigma 2.8 mV):
``signoff sim signoff/tile.toml colbuf --corner tt --samples 16`` gives
1.3 to 8.8 mV (sigma 2.5 mV), and ``loop_colbuf --corner ff_hot --samples
20`` gives 63.7 to 75.5 deg (sigma 3.7 deg). No row judges either.
