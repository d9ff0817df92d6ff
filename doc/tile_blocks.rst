Tile bias, power-on reset and level shifters
============================================

Four leaf cells of the 4 x 4 tile (shared/architecture.md, part B), first cut
at the typical corner, then one run each at ss_cold and ff_hot. Figures name
the command that made them: ``signoff sim signoff/tile.toml BENCH --corner C``
on the schematics (``make tile_blocks`` runs them all at tt and redraws the
plots).

Pins
----

======  ==================================  =========  =====  =====================================
cell    pin                                 type       dir    notes
======  ==================================  =========  =====  =====================================
tbias   vdd, vss                            power      --     3.0-3.6 V
tbias   ib_stim0..15, ib_col0..3            current    out    1 uA sourced from vdd into an NMOS
                                                              diode, 1 V to vdd - 0.5 V
por     vdd, vss                            power      --
por     vddd                                power      in     logic supply, 1.08-1.32 V; sensed only
por     safe                                digital    out    3.3 V logic, high = hold the tile safe
ls/lsh  vddd, vdd, vss                      power      --
ls/lsh  safe                                digital    in     3.3 V, from por
ls/lsh  a                                   digital    in     1.2 V logic (vddd)
ls/lsh  y                                   digital    out    3.3 V; ls: y = a, forced low by safe;
                                                              lsh: y = a, forced high by safe
======  ==================================  =========  =====  =====================================

Port order (the .subckt order): ``tbias vdd vss ib_stim0 .. ib_stim15 ib_col0
.. ib_col3``; ``por vdd vddd vss safe``; ``ls`` and ``lsh vddd vdd vss safe a y``.

What each holds
---------------

tbias (xschem/tbias.sch): NMOS beta multiplier, K = 4, units W/L = 1/4, rppd
205 kohm (0.5 x 398 um) in the source of the wide side, simple PMOS mirror
2/10; 0.5 uA a branch. Outputs: twenty 4/10 PMOS from the diode's gate, 1 uA
each; with L = 10 um they hold within 0.4 % from 1 V to vdd - 0.5 V, so no
cascode (whose headroom would not fit in 0.5 V). Start-up: two 0.3/100 PMOS
pull su up (0.15 uA), MS3 pulls the mirror's gate down in the zero state, MS2
turns it off once the core runs. 31 MOS, sum of W x L 926 um2 (the twenty
outputs 800), rppd 199 um2. Estimated wire loads: 100 fF on the mirror gate,
30 fF on each output.

por (xschem/por.sch): a reference current (three 0.3/100 PMOS, gate at vss,
about 0.1 uA) mirrored into an NMOS and a PMOS diode; two detectors hold the
timer node t at 0 V while vddd is low (an 0.3/40 NMOS on vddd against 11 nA)
or vdd is low (three PMOS diodes and an NMOS threshold against 11 nA); then an
0.3/40 PMOS, 1/27 of its diode, charges Ct = 0.49 pF (cap_cmim 18 x 18 um)
with about 3 nA until t crosses inv1, where a feedback PMOS snaps t to vdd.
safe = t inverted thrice; the last PMOS is 16/0.4 so that safe follows vdd
into 1 pF faster than any shifter's output into its 20 fF while vdd rises
through the thresholds. In DC with both supplies up t sits at vdd and safe is
low (released). 24 MOS, sum of W x L 199 um2, Ct 324 um2.

ls (xschem/ls.sch): sg13_lv inverter on vddd (0.3 and 0.6 / 0.13), sg13_hv
NMOS pull-downs 2/0.45, cross-coupled sg13_hv PMOS 0.3/1, output NOR of the
latch node and safe (NMOS 0.5/0.45, series PMOS 1/2). 10 MOS, sum of W x L
6.97 um2. lsh (xschem/lsh.sch): the same latch with a PMOS header 2/0.4 that
safe turns off, an NMOS 0.5/0.45 that safe uses to pull the latch node low,
and an output inverter (0.5/0.45, 1/0.4). 10 MOS, sum of W x L 4.17 um2. No
static current in any state, safe high included.

Figures
-------

==========================================  ========  ========  ========  ================
figure (bench)                              tt        ss_cold   ff_hot    row
==========================================  ========  ========  ========  ================
tbias output current, uA (tbias_out)        1.006     0.822     1.301
tbias output flat 1 V..vdd-0.5 V, %         0.40      0.36      0.47
tbias own current, uA (tbias_out)           1.177     0.964     1.492
tbias power, uW (tbias_out)                 3.89      2.89      5.37
tbias settle after 10 us ramp, us           6.9       9.6       3.8       <= 100 (locked)
tbias settle after 1 ms ramp, us            0         0         0         <= 100 (locked)
tbias core current, uA (tbias_startup)      0.514     0.421     0.662     >= 0.1 (locked)
por current from vdd, uA (por_ls, op)       0.199     0.161     0.226
por delay after both supplies, us           268.7     312.8     238.2     100..1000
por: vdd threshold, V (por_trip)            2.25      2.67      1.63
por: vddd threshold, V (por_trip)           0.82      0.87      0.74
safe at the operating point, V (por_ls)     3e-9      2e-11     2e-7
shifter outputs on the unsafe side          0         0         0         ls_safe = 0
ls y's peak before release, mV (por_ls)     72        82        63
shifter delay, worst edge, ns (ls)          2.15      2.70      1.97      ls_delay <= 20
static current, 2 shifters, nA (ls)         0.06      0.003     3.5
==========================================  ========  ========  ========  ================

tbias and por together: 4.1 uW at tt (3.89 + 0.66), under the 10 uW budget.
The tbias rows at ss_cold and ff_hot were run after its start-up change; the
por and shifter rows with the cells as committed.

.. image:: por_ls.png

``por_ls`` at tt: both supply orders, the por driving one ls (a = 1) and one
lsh (a = 0); neither output leaves its safe level before safe falls.

.. image:: tbias_startup.png

``tbias_startup`` at tt, 10 us ramp: the start-up fires at about 2.4 V.

Limits of this cut
------------------

- The por's supply thresholds sum MOS thresholds: vdd's is 1.63 V at ff_hot,
  2.67 V at ss_cold. With 10 us ramps the 100 us hold covers the rest of the
  ramp; a ramp slower than about 0.3 ms at ff_hot would be released below
  3.0 V. A reference-based comparator would tighten it.
- The vddd detector trips at 0.74-0.87 V, below the logic's 1.08 V corner: the
  100 us hold after it is what guards the logic's own start.
- The tbias outputs follow the beta multiplier's 1/(beta R^2): 0.82-1.30 uA
  over the corners.
