.. --------------------------------------------------------------------------
.. crossings.rst: the channel's blocks at the corner crossings
.. --------------------------------------------------------------------------

Corner crossings
================

The sign-off corners pair slow silicon with the cold, low-supply and high-value
passive extreme, and fast silicon with the hot, high-supply and low-value one.
The specification's ranges allow other pairings, and each block's shortest bench
was run once at three of them, outside CI. The overload steps were run at tt in
the same target. Every figure below is from one run of ``make crossings JOBS=4``
on the commit that made the mismatch and crossings targets draw the first stage's
layout first, with the first stage extracted and the other blocks on their schematics. It runs::

    signoff sim benches/crossings.toml loop_lna loop_stage2 loop_buffer startup ac \
        --corner ss_cold_bcs,ff_hot_3v0,ff_hot_wcs --samples 0 -j 4 --out build/crossings/blocks
    signoff sim benches/crossings.toml overload --corner tt --at step=0.01,1 -j 4 \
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
     - 84.2
     - 74.0
     - 80.3
     - met
   * - loop_stage2
     - phase margin, deg (stage2_stability, at least 60)
     - 99.6
     - 98.5
     - 97.1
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
     - no operating point
     - 60.03
     - 60.05
     - met at two; see below
   * - ac
     - lower corner, Hz (lower_corner, at most 200)
     - no operating point
     - 105.1
     - 65.9
     - met at two; see below
   * - ac
     - lower corner, Hz (lower_corner_band, stretch, 70 to 140)
     - no operating point
     - 105.1
     - 65.9
     - missed at ff_hot_wcs
   * - ac
     - first stage's pole, kHz (lna_pole, at least 150)
     - no operating point
     - 731
     - 551
     - met at two; see below
   * - ac
     - upper corner at code 11, kHz (no row)
     - no operating point
     - 58.4
     - 41.2
     -

At ss_cold_bcs the ac bench found no operating point: dynamic and true gmin
stepping, source stepping and ngspice's transient operating point all failed from
the fixture's mid-supply guesses on the two pseudo-resistor inputs. The same
deck run by hand with those guesses 10 mV above or below mid-supply converged
by Newton alone and gave 60.02 dB and a lower corner of 151.6 Hz, so the circuit
works there and the miss is the operating point's search, the fragility noted
in the design failures (Channel, note 3). It is not mended: the fixture's
guesses are shared by every bench, and changing them needs every corner and
mismatch sample run again. It stays listed in the pending list.

The lower corner follows the pseudo-resistor current, which comes from the rppd
bias, over C2, so it moves as 1/(R C) with the passives and spans 0.66 to 1.52
times its tt value at these crossings (65.9 Hz at ff_hot_wcs, 151.6 Hz at
ss_cold_bcs by hand). That is wider than the stretch band allows (0.7 to 1.4),
and the band is missed at both passive extremes. The binding row holds, but at
ss_cold_bcs the nominal 152 Hz leaves less room for mismatch than the sign-off
corners do: with the spread of the mismatch runs (sigma/mean about 8 %,
``make mismatch``), mean plus three sigma there comes to about 190 Hz. No
mismatch run was made at the crossings.

2. Overload
-----------

The overload bench steps the bath by 10 mV or 1 V as a 200 us ramp, 1 ms after
the operating point, with the sampler held in track. The output counts as back
at rest once it stays within 10 mV of its value before the step, which is 10 uV
at the electrode (about twice the input-referred noise) and 1 % of the output
swing. Both runs go to 100 ms. The table's extremes and end values are from
this run; the first stage's timings and the extrapolated recovery times are
from earlier probing runs of 40 ms and 30 ms on the first stage's schematic,
which gave the same extremes.

.. list-table::
   :header-rows: 1
   :widths: 12 20 20 48

   * - Step
     - Output, min to max
     - Output at 100 ms
     - Result
   * - 10 mV
     - 0.00 to 3.28 V
     - 0.00 V (1650 mV from rest)
     - not recovered within 100 ms. The first stage is within 3 mV of rest
       by 12 ms and at rest by 20 ms. Stage 2 sits at the bottom rail from 2.5 ms, and its
       input returns at 0.6 V/s, which puts recovery at about 1.1 s
       (extrapolated from a 40 ms run).
   * - 1 V
     - 1.16 to 3.28 V
     - 1.51 V (145 mV from rest)
     - not recovered. The first stage's output sits at the bottom rail, and its
       input returns at 1.9 V/s (about 19 pA into C1), so the first stage
       alone needs about 0.45 s (extrapolated from a 30 ms run). Stage 2 then
       meets the same fault as in the 10 mV case.

Both misses have one cause. At the top rail, each stage 2 element near the
output runs out of follower headroom (p stops at vdd, q falls below m), its gate
falls far below m, and the stack conducts nanoamperes. Stage 2's input is then
re-centred within 0.5 ms while the first stage is still displaced, and when the
first stage recovers, stage 2 is thrown to the bottom rail. There the elements
are in control and carry only their design current (about 0.3 pA in stage 2,
19 pA in the first stage), so the pseudo-resistors slew on picoamperes. The
buffer follows stage 2 to within 1 mV at both rails and stays in control, and
the sampler plays no part. This is not mended yet (Design failures, Channel,
note 8).

The first runs stopped 16.8 us into the ramp ("Timestep too small ... node
vcm"). That stop came from the simulator's default tolerances, which are larger
than the stacks' currents and charges, and the bench now sets abstol 1e-14 and
chgtol 1e-16 and a 2 us maximum step (Design failures, Channel, note 7).
