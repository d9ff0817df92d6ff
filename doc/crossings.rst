.. --------------------------------------------------------------------------
.. crossings.rst: the channel's blocks at the corner crossings
.. --------------------------------------------------------------------------

Corner crossings
================

The sign-off corners pair slow silicon with the cold, low-supply and high-value
passive extreme, and fast silicon with the hot, high-supply and low-value one.
The specification's ranges allow other pairings, and each block's shortest bench
was run once at three of them, outside CI. The overload steps were run at tt in
the same target. Every figure below is from the two commands of ``make
crossings``, run one after the other (blocks with -j 3, overload with -j 2) on
the commit that made the starting guesses the operating points of the three
sign-off corners, with the first stage extracted (its overload clamp drawn) and
the other blocks on their schematics::

    signoff sim benches/crossings.toml loop_lna loop_stage2 loop_buffer startup ac \
        --corner ss_cold_bcs,ff_hot_3v0,ff_hot_wcs --samples 0 -j 3 --out build/crossings/blocks
    signoff sim benches/crossings.toml overload --corner tt --at step=0.01,1 -j 2 \
        --out build/crossings/overload

benches/crossings.toml includes the sign-off configuration and adds these corners.

.. list-table::
   :header-rows: 1
   :widths: 16 10 8 10 10 10

   * - Corner
     - Process
     - Supply
     - Temperature
     - rppd, cmim
     - Crosses
   * - ss_cold_bcs
     - ss
     - 3.0 V
     - 0 C
     - bcs
     - slow and cold, passives low
   * - ff_hot_3v0
     - ff
     - 3.0 V
     - 70 C
     - bcs
     - fast and hot, low supply
   * - ff_hot_wcs
     - ff
     - 3.6 V
     - 70 C
     - wcs
     - fast and hot, passives high

1. Blocks
---------

The table gives each bench's figures and the rows of the specification that they
feed. The ac bench runs at trim code 11, so its upper corner is untrimmed and
feeds no row here.

.. list-table::
   :header-rows: 1
   :widths: 14 22 14 14 14 22

   * - Bench
     - Figure (row, limit)
     - ss_cold_bcs
     - ff_hot_3v0
     - ff_hot_wcs
     - Verdict
   * - loop_lna
     - phase margin, deg (lna_stability, at least 60)
     - 84.3
     - 74.0
     - 80.4
     - met
   * - loop_stage2
     - phase margin, deg (stage2_stability, at least 60)
     - 99.5
     - 98.4
     - 97.0
     - met
   * - loop_buffer
     - phase margin, deg (buffer_stability, at least 60)
     - 70.4
     - 68.9
     - 74.6
     - met
   * - startup
     - settling after 10 us and 1 ms ramps, us (startup_time, at most 100)
     - 0, 0
     - 0, 0
     - 0, 0
     - met
   * - startup
     - core current, uA (startup_current, at least 0.1)
     - 1.17
     - 1.32
     - 0.97
     - met
   * - ac
     - gain at 1 kHz, dB (gain, 59.5 to 60.5)
     - 59.87
     - 59.88
     - 59.92
     - met
   * - ac
     - lower corner, Hz (lower_corner, at most 200)
     - 153.5
     - 106.8
     - 66.5
     - met
   * - ac
     - lower corner, Hz (lower_corner_band, stretch, 70 to 140)
     - 153.5
     - 106.8
     - 66.5
     - missed at ss_cold_bcs and ff_hot_wcs
   * - ac
     - first stage's pole, kHz (lna_pole, at least 150)
     - 733
     - 725
     - 543
     - met
   * - ac
     - upper corner at code 11, kHz (no row)
     - 60.4
     - 58.4
     - 41.3
     -

Every ac and loop run found its operating point at every crossing by Newton
from the starting guesses, with no gmin stepping (the startup runs start from
0 V and solve none). Before the guesses became the operating points of the three
sign-off corners (Design failures, Channel, note 11), the ac bench found none at
ss_cold_bcs and the three loop benches none at ff_hot_wcs, from the operating
point at tt alone.

The lower corner follows the pseudo-resistor current, which comes from the rppd
bias, over C2, so it moves as 1/(R C) with the passives and spans 0.66 to 1.51
times its tt value at these crossings (66.5 Hz at ff_hot_wcs, 153.5 Hz at
ss_cold_bcs). That is wider than the stretch band allows (0.7 to 1.4), and the
band is missed at both passive extremes. The binding row holds, but at
ss_cold_bcs the nominal 153 Hz leaves less room for mismatch than the sign-off
corners do: with the spread of the mismatch runs (sigma/mean 9.9 % at ff_hot
and 11.2 % at tt, ``make mismatch``), mean plus three sigma there comes to 199
to 205 Hz, at the 200 Hz limit. No mismatch run was made at the crossings, so
this is an estimate, and no row binds there.

2. Overload
-----------

The overload bench steps the bath by 10 mV or 1 V as a 200 us ramp, 1 ms after
the operating point, with the sampler held in track, and runs to 300 ms. The
output counts as back at rest once it stays within 10 mV of its value before
the step, which is 10 uV at the electrode (about twice the input-referred noise)
and 1 % of the output swing. The first stage's and stage 2's timings are read
from the same runs' waveforms (overload.txt in each run folder).

.. list-table::
   :header-rows: 1
   :widths: 10 18 18 54

   * - Step
     - Output, min to max
     - Back within 10 mV of rest
     - Course
   * - 10 mV
     - 1.566 to 3.274 V
     - 123 ms after the step
     - the first stage's output reaches 0.974 V and is back within 3 mV of
       rest after 9.3 ms; stage 2 leaves the top rail after 3.1 ms, swings
       85 mV below rest and returns with its own high-pass time constant.
   * - 1 V
     - 1.332 to 3.275 V
     - 209 ms after the step
     - the first stage's clamp holds its output at 0.819 V, within its range,
       and it is back within 3 mV of rest after 10.8 ms; stage 2 leaves the top
       rail after 3.9 ms, swings 318 mV below rest and returns the same way.

The buffer follows stage 2 at both rails and stays in control, and the sampler
plays no part. The last part of each recovery is stage 2's high-pass decay, a
time constant of 43 ms (an exponential fitted to the 1 V run's output from 80 to
280 ms); after the 1 V step the output is back within 10 mV of rest 3.7 of
those time constants after its deepest swing.

Two faults held the channel at a rail for about a second before (Design
failures, Channel, note 8). At the top rail each stage 2 element lost its
follower and the stack conducted nanoamperes, which re-centred stage 2's input
while the first stage was still displaced; it was mended by turning the
follower chain over (Stage 2, note 6). After a 1 V step the first stage sat at
the bottom rail while its elements recharged C1 on about 19 pA, about 0.45 s;
two diode-connected NMOS across C2 now recharge it on the stage's output
current (First stage, note 9).

The first runs stopped 16.8 us into the ramp ("Timestep too small ... node
vcm"). That stop came from the simulator's default tolerances, which are larger
than the stacks' currents and charges: the bench sets abstol 1e-14, chgtol
1e-16 and a 2 us maximum step (Design failures, Channel, note 7). With the clamp
the 1 V step stopped again 2 to 12 us into its ramp as the clamp turned on, at
vntol 1 uV and 0.1 uV; the bench sets vntol 10 nV.

3. Skewed silicon
-----------------

``make crossings`` now also runs sf and fs silicon at both supply extremes
(3.0 and 3.6 V) and both temperature extremes (0 and 70 C), each with the
passives at bcs and at wcs: sixteen corners, named PROCESS_SUPPLY_TEMP_PASSIVES
in benches/crossings.toml. The ac bench alone was run at them so far, on the
drawn first stage with MPX at 2 x 0.4/20 (before the change of Design
failures, First stage, note 14)::

    signoff sim benches/crossings.toml ac --corner ss_cold_bcs,sf_... --samples 0 -j 2
    signoff sim benches/crossings.toml ac --corner fs_... --samples 0 -j 1

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 14 36

   * - Corner
     - Gain, dB
     - fl, Hz
     - fh at code 11, kHz
     - Operating point
   * - sf_3v0_cold_bcs
     - 59.90
     - 133.9
     - 61.8
     - Newton
   * - sf_3v0_cold_wcs
     - 59.94
     - 81.8
     - 42.1
     - Newton
   * - sf_3v0_hot_bcs
     - (-36.4)
     - (719)
     - 
     - transient fallback: a power-up snapshot, not a DC state
   * - sf_3v0_hot_wcs
     - 
     - 
     - 
     - lost (transient fallback: timestep too small)
   * - sf_3v6_cold_bcs
     - 59.89
     - 138.0
     - 64.1
     - Newton
   * - sf_3v6_cold_wcs
     - 59.94
     - 84.5
     - 43.6
     - Newton
   * - sf_3v6_hot_bcs
     - 59.89
     - 118.4
     - 59.5
     - Newton
   * - sf_3v6_hot_wcs
     - 59.93
     - 71.6
     - 40.5
     - Newton
   * - fs_3v0_cold_bcs
     - 59.88
     - 143.5
     - 61.6
     - Newton
   * - fs_3v0_cold_wcs
     - 59.93
     - 88.2
     - 42.1
     - Newton
   * - fs_3v0_hot_bcs
     - 59.88
     - 121.4
     - 57.0
     - Newton
   * - fs_3v0_hot_wcs
     - 
     - 
     - 
     - lost (transient fallback: timestep too small)
   * - fs_3v6_cold_bcs
     - 59.88
     - 147.9
     - 64.4
     - Newton
   * - fs_3v6_cold_wcs
     - 59.93
     - 91.2
     - 43.7
     - Newton
   * - fs_3v6_hot_bcs
     - 
     - 
     - 
     - lost (transient fallback: timestep too small)
   * - fs_3v6_hot_wcs
     - 59.93
     - 75.7
     - 40.6
     - Newton

"Newton" includes gmin stepping where the log shows it. The lower corner's
worst crossing stays ss_cold_bcs (153.5 Hz); the cold, bcs skewed crossings
give 134 to 148 Hz.

Two failing cases, sf_3v0_hot_bcs and sample 70068 at tt (seed 7), were
powered up from 0 V in a transient (supply, vcm, trim pins and the track clock ramped in
10 us, uic, gear, abstol 1e-14) on a copy of the run's own deck: the channel
comes up normally in both, with no latch in any block. At sf_3v0_hot_bcs the first
stage is back at vcm and stage 2 in control 1 ms after the ramp, and stage 2's
output then returns to vcm with its high-pass time constant. The loss is the
solver's (Design failures, Channel, note 18).

4. Operating point in settle mode
---------------------------------

ngspice 45 starts every operating point from scratch: a second ``op`` after
``alter`` does not start from the first one's solution (a latch of kit devices,
held by a switch in one solve, fell back to its own state in the next), and
``.options noopac``, which would let ``ac`` keep the last solution, acts only
on linear circuits. ``wrnodev`` writes the present node voltages as ``.ic``
lines, which only a transient reads. What does carry a state from one solve to
the next in one plain deck is a nodeset held in a parameter, since ``reset``
evaluates the netlist again after ``alterparam`` (and keeps the sample's
mismatch)::

    .param settled=0 ns0=0 ns1=0 ...
    .if (settled == 1)
    .nodeset v(NODE0)={ns0} v(NODE1)={ns1} ...
    .endif
    .control
    op                          $ rst high: each stage's feedback capacitor shorted
    let x0 = v(NODE0)
    alterparam ns0 = $&x0       $ one pair of lines a node
    ...
    alterparam settled = 1
    alterparam rstv = 0         $ release rst
    reset
    ac dec 40 0.1 10meg         $ its operating point starts from the settled state
    .endc

A prototype on scratch copies of the ac runs, with a stand-in switch across C2
and C4 and every node of the channel carried (347 nodes; the extraction's
capacitor plate nodes, whose names hold brackets, cannot be read in a control
line and were left out), found the operating point with no guesses in all six lost
cases: sf_3v0_hot_bcs gain 59.88 dB, fl 115.4 Hz; sf_3v0_hot_wcs 59.93 dB,
69.5 Hz; fs_3v0_hot_wcs 59.93 dB, 73.6 Hz; fs_3v6_hot_bcs 59.88 dB, 124.6 Hz;
sample 70068 at tt 59.91 dB, 94.6 Hz; sample 10027 at ff_hot 59.92 dB,
107.2 Hz (107.2 Hz from the guesses too). The settled solve needs dynamic
gmin stepping, the released one converges by Newton alone. A run costs 7.4 to
11.6 CPU seconds against 2 to 5 for the ac bench from the guesses. The node list
depends on the netlist only, not on the corner, so it can be written once per
netlist change as guesses.inc is now. No switch of the prototype is in the
product.

4.1 In the benches
~~~~~~~~~~~~~~~~~~

Every bench that solves an operating point of the channel now takes this
route with the channel's own pin rst. benches/settle_op.py writes
benches/settle_op.inc from the netlists that the benches simulate (``make
netlist``): 123 nodes of the channel, leaving out the stage outputs o1 and o2
(the loop benches bring them out as the ends of the loop they break), the trim
DAC's switch nodes (they follow the code) and any name a control line cannot
read. The fixture and loop.inc include it, and drive rst high while the
parameter settled is 0. Its control block turns ngspice's transient fallback
off (``optran 1 1 1 0 0 0``), saves every node for the settled solve, carries
each node into a parameter, destroys its own plot so that the bench's plots
keep their names, releases rst and resets; the bench's own analyses follow.
ngspice 45 runs every .control block of a deck in order, so an included file's
block serves every deck. The loop benches place their blocks under xdut with
the channel's own instance names, so that one node list serves them. The
model bench and the trim bench solve the settled state once (at code 11, rst
held high after the solve, written by wrnodev) and carry it into each of their
decks as parameters, so their other runs solve no settled state.

The lost cases, first stage as its schematic (layout key off until its layout
has the settle switch), MPX 2 x 0.38/20, on commit 2e26734 (the four crossings
also in ``make crossings`` below, whose figures the table gives; the first
command, run on the include's first cut, gave the same to 0.1 Hz)::

    signoff sim benches/crossings.toml ac --corner sf_3v0_hot_bcs,sf_3v0_hot_wcs,fs_3v0_hot_wcs,fs_3v6_hot_bcs \
        --samples 0 -j 2
    signoff sim signoff/channel.toml ac --corner tt --samples 70 --seed 7 -j 1
    signoff sim signoff/channel.toml ac --corner ff_hot --samples 27 --seed 1 -j 1

.. list-table::
   :header-rows: 1
   :widths: 24 14 14 14 34

   * - Case
     - Gain, dB
     - fl, Hz
     - fh at code 11, kHz
     - Before (guesses of the sign-off corners)
   * - sf_3v0_hot_bcs
     - 59.87
     - 94.6
     - 59.3
     - Newton with gmin stepping on this netlist; -36.4 dB on the drawn first
       stage
   * - sf_3v0_hot_wcs
     - 59.91
     - 57.5
     - 40.4
     - lost (transient fallback: timestep too small)
   * - fs_3v0_hot_wcs
     - 59.91
     - 60.9
     - 40.4
     - lost (transient fallback: timestep too small)
   * - fs_3v6_hot_bcs
     - 59.87
     - 102.1
     - 61.7
     - transient fallback's snapshot accepted: fl 0.2 Hz
   * - tt, sample 70068
     - 59.92
     - 88.8
     - 
     - lost on the drawn first stage
   * - ff_hot, sample 10027
     - 59.84
     - 90.1
     - 
     - lost on the drawn first stage

All 71 runs at tt (seed 7) and all 28 at ff_hot (seed 1) converged, every
one with no transient fallback. Gain spread at tt over 70 samples 0.019 dB,
fl 66.2 to 97.7 Hz; at ff_hot over 27 samples 0.019 dB, fl 76.5 to 109.7 Hz.
Two samples at tt (70052, 70054) needed gmin stepping in the released solve
as well; every other run converged by Newton after the settled solve.

``make crossings JOBS=2`` on the same commit ran loop_lna, loop_stage2,
loop_buffer, startup and ac at the 19 crossings. Every run gave its figures,
every operating point converged, and each ac and loop run's log shows one
gmin stepping, the settled solve's, and no transient fallback:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (row)
     - Worst
     - Where
     - Range over the 19
   * - gain at 1 kHz, dB (gain)
     - 59.86
     - ss_cold_bcs
     - 59.86 to 59.92
   * - lower corner, Hz (lower_corner, at most 200)
     - 129.8
     - ss_cold_bcs
     - 55.0 to 129.8
   * - lower corner, Hz (lower_corner_band, stretch, 70 to 140)
     - 55.0
     - ff_hot_wcs
     - 6 of 19 below 70, all with the passives at wcs
   * - first stage's pole, kHz (lna_pole, at least 150)
     - 951
     - fs_3v0_hot_wcs
     - 951 to 1716
   * - phase margin, deg (lna_stability, at least 60)
     - 67.4
     - sf_3v6_hot_bcs
     - 67.4 to 81.7
   * - phase margin, deg (stage2_stability, at least 60)
     - 96.7
     - sf_3v6_cold_bcs
     - 96.7 to 99.7
   * - phase margin, deg (buffer_stability, at least 60)
     - 69.0
     - ff_hot_3v0
     - 69.0 to 75.4
   * - settling after 10 us and 1 ms ramps, us (startup_time, at most 100)
     - 0.45
     - fs_3v0_cold_wcs, 10 us
     - 0 to 0.45
   * - core current, uA (startup_current, at least 0.1)
     - 0.81
     - fs_3v0_cold_wcs
     - 0.81 to 1.40

The overload steps of the same target (tt) start from the settled state too:
the output is back within 10 mV of rest 125.0 ms after the 10 mV step and
208.0 ms after the 1 V step (123 and 209 ms in section 2, on the drawn first
stage). The whole target took 2,752 CPU seconds (23.4 minutes with two
jobs).

The settled solve costs CPU: it needs dynamic gmin stepping, about 2,500
Newton iterations at tt, since with rst high the pseudo-resistor elements'
inner nodes still hang on femtosiemens. An ac run takes 7.0 CPU seconds
against 2.0 from the guesses, noise 8.6 against 3.2, thd 13.2 against 10.5,
each loop bench 8 to 10 against 2.5 to 2.8, the model bench 27 against 17 a
corner, power 66 against 49 and function 241 against 226 at tt (each measured
on this machine with two runs at a time, old and new on the same netlists).
The trim bench at ff_hot takes 106 CPU seconds for its 9 points against 408,
since its chain of fallback guesses is gone, and it converged at all 9 where
the old one lost ff, 70 C, 3.3 V at code 1 to the transient fallback. The dac
bench stays a power-up from 0 V (uic) with no operating point: started from the
settled operating point at code 0 instead it gave the same figures at tt but
took 107 CPU seconds against 92.

4.2 On the drawn first stage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The runs of section 4.1 simulated the first stage as its schematic, before its
layout carried the settle switch and the tail filter. On the drawn first stage
with both, the settled solve was lost in a quarter to half of the mismatch
samples and at most sf and fs crossings, because the filter's node tg had no
DC path but the 2 GOhm of MFR (Design failures, Channel, note 21). With MTS,
which closes tg onto ib in settle mode, ``make crossings JOBS=2`` on the
drawn first stage gave the table below: every ac and loop run of the 19
crossings converged, with no transient fallback.

.. list-table::
   :header-rows: 1
   :widths: 40 15 25 20

   * - Figure (row)
     - Worst
     - Where
     - Range
   * - gain at 1 kHz, dB (gain, 59.5 to 60.5)
     - 59.97
     - ff_hot_3v0
     - 59.97 to 60.01
   * - lower corner, Hz (lower_corner, at most 200)
     - 131.1
     - ss_cold_bcs
     - 55.4 to 131.1
   * - phase margin, deg (lna_stability, at least 60)
     - 73.9
     - ff_hot_3v0
     - 73.9 to 87.3
   * - phase margin, deg (stage2_stability, at least 60)
     - 96.7
     - sf_3v6_cold_bcs
     - 96.7 to 99.9
   * - phase margin, deg (buffer_stability, at least 60)
     - 68.9
     - ff_hot_3v0
     - 68.9 to 75.4

The lower corner is below the stretch band's 70 Hz at the five crossings that
are hot with the passives at wcs, down to 55.4 Hz at ff_hot_wcs; the stretch
band is judged at the three sign-off corners only.

The startup bench ran through at 37 of the 38 crossing runs. At
sf_3v0_cold_wcs with the 1 ms ramp it stopped 261 us into the ramp ("Timestep
too small", node vcm) at ngspice's default abstol and chgtol. With abstol
1e-14 and chgtol 1e-16, as the overload bench sets them, that run settles in
0 us with a core current of 0.83 uA (``signoff sim benches/crossings.toml
startup --corner sf_3v0_cold_wcs --at tramp=1e-3``), and the three sign-off
corners give the CI run's figures (0.56 us and 0.84 uA worst, at ss_cold), so
the bench now sets them.

The overload steps of the same run (tt, rst low throughout) start from the
settled state: the output is back within 10 mV of rest 127.4 ms after the
10 mV step and 210.9 ms after the 1 V step, the last part stage 2's high-pass
decay as in section 2.
