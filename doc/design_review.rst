.. --------------------------------------------------------------------------
.. design_review.rst: faults found in the channel's plan, and their cover
.. --------------------------------------------------------------------------

Design review
=============

The plan was reviewed once before any circuit was drawn, by reviewers who had
only the specification and the plan. Each fault below was shown by a failing
case worked with the kit's numbers, and the plan was changed before design
started. No limit was eased. The table gives the failing case, its severity, the
fix, and the row of ``signoff/channel.toml`` or the named run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 28 9 33 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A pseudo-resistor's conductance goes as exp(-Vt/(n UT)), so the lower
       corner spreads over 100 times from ss_cold to ff_hot: 1-8 kHz at
       ff_hot, millihertz at ss_cold.
     - serious
     - Each pseudo-resistor element's gate is held by a replica carrying a
       pA-level copy of the block's bias current, so its conductance follows
       I/(n UT). The first stage's corner is 100 Hz at tt and stage 2's stays
       at most a tenth of it. The .ac sweeps start at 0.1 Hz.
     - Rows lower_corner and lower_corner_band (ac bench) at every corner;
       the crossing runs.
   * - Pseudo-resistor distortion: one gate-biased MOS across the feedback
       capacitor gives 2-3 % HD2; four symmetric elements across stage 2's
       C4 give 1.2 % THD at tt.
     - serious
     - Stacks of at least 4 symmetric elements across C2 and at least 8
       across C4, with stage 2's corner at most a tenth of the first stage's.
     - Row thd (thd bench) at every corner.
   * - At ss, 3.0 V, 0 C the buffer's NMOS input pair needs 0.9 V plus body
       effect against a 1.0 V swing bottom, and under overload the pair and
       its tail cut off.
     - moderate
     - The buffer's input stage accepts 0.85-2.15 V at ss_cold with body
       effect, and stays in control at either rail.
     - Rows thd and function at ss_cold; the 10 mV input step among the
       crossing runs.
   * - The buffer does not settle a 0.5 V step on 2 pF within the 2.5 us
       track phase at ss_cold (GBW 0.41 MHz there), and a 1 kHz input never
       steps the load, so no bench would see it.
     - moderate
     - Buffer GBW at least 0.8 MHz at ss_cold with at least 65 degrees of
       margin. The benches' sampling load resets its capacitor to vcm in the
       hold phase, so every track phase is a step.
     - Rows function_tt, function and buffer_stability; the function bench's
       settle_err_mv.
   * - The first stage's pole: 120 uS into 0.8 pF at beta 1/110 is 217 kHz at
       tt and about 147 kHz at ss_cold, under the 150 kHz row.
     - moderate
     - CL1 = C3 + C2 + wiring at most 0.6 pF (C3 at most 0.5 pF), input pair
       gm at least 130 uS at ss_cold; the pole is measured in the channel.
       Supply budget at most 40 uA (132 uW).
     - Row lna_pole (ac bench, in the channel) at every corner; row
       model_agreement.
   * - The trim step is coarser at the fast corner (one LSB is 6.4 % of the
       current at code 2), and the drift budget had no supply term.
     - moderate
     - The budget takes 2 % of quantisation; the core mirror and the ib_s2
       output are cascoded; the after-trim budget is 8.5 % against 10 %.
     - Row upper_corner (trim bench) at every process corner over
       3.0/3.3/3.6 V and 0/27/70 C.
   * - CI time had no per-run basis: 216 .ac runs for trim alone and about
       22,000 clock edges of sampled transients.
     - moderate
     - Transients start from the operating point and fit over at most 3 ms;
       each bench's CPU seconds at tt are measured and CI is budgeted from
       them.
     - The CPU table in the README; the CI log's time.

Review of the first landing
---------------------------

The channel on its schematics, with every binding row met at tt, ss_cold and
ff_hot, was reviewed again: its leaf netlists, benches, trim search and
sign-off configuration were read, the whole CI was run on a clean clone, and
further corner crossings, another mismatch draw, electrode variants and an
overload step were run outside it. Each fault below was repaired in the next
landing.

.. list-table::
   :header-rows: 1
   :widths: 28 9 33 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Lower corner under mismatch: 100 samples at tt spread fl from 35 to
       199 Hz (sigma 37 % of the mean), and 2 samples at ff_hot gave 222 Hz
       against 200 Hz. The same spread set most of the 1 kHz gain spread.
     - serious
     - The devices that set each element's conductance were found by
       mismatch runs on one device group at a time: the shared nref diode and
       each element's nA mirror, in weak inversion, set most of it, since the
       follower carries the difference of two mirrored currents. They are
       now units of one another at L = 40 um (MNY 4 x 1/40, MN 1/40, MPX
       2 x 0.4/20), and MA and MB 0.4/25 keep fl at 100 Hz.
     - ``make mismatch`` (100 samples at tt and at ff_hot, figures in the
       README); row gain_spread.
   * - Overload does not simulate: a 10 mV step at the electrode stops
       ngspice 12 to 16 us into its ramp ("Timestep too small", node vcm).
     - serious
     - The stop came from ngspice's default tolerances, which are larger
       than the stacks' picoampere currents and femtocoulomb charges: the
       overload bench sets abstol 1e-14 and chgtol 1e-16. The run then
       showed each first-stage element's follower loop ringing once kicked,
       mended with 20 fF on its gate. Both steps then ran through, but the
       channel stayed at a rail for about 1.1 s after 10 mV. Stage 2's
       elements now hold at the top rail, and two diode-connected NMOS across
       the first stage's C2 recharge C1 after a large step (Design failures,
       First stage, note 9, and Stage 2, note 6). The output is back within
       10 mV of rest 123 ms after a 10 mV step and 209 ms after a 1 V step
       (overload bench at tt).
     - The overload bench (10 mV and 1 V steps) in ``make crossings``,
       recorded in the crossings document.
   * - CI time: the same clean-clone CI took 33 minutes on another machine
       against 14.7; thd and function were one 3 ms clocked deck run twice.
     - moderate
     - THD from the output with the sampler held in track; the clocked
       function bench fits its last signal period after 4 ms in track; power
       over 200 us once clocked; the trim search interpolates in the DAC
       current (5 .ac runs, not 9 to 11); the starting guesses are the
       operating points of the three sign-off corners, which took gmin
       stepping out of most runs; the trim bench's runs at 27 C and 3.3 V
       are made once for the 9 points of each process corner. A clean-clone
       CI run took 58.2 CPU minutes, tools and tests included (Design
       failures, Channel, note 9).
     - The CPU table in the README.
   * - The trim DAC spanned 0.55 to 1.9 times nominal, because its 1 um units
       carried more current per width than the wide base device.
     - moderate
     - Base and bits built from one unit device, each unit with its own
       switch.
     - The dac bench and its rows dac_low, dac_high, dac_step and
       dac_monotonic; the planted fault with the trim bits reversed.
   * - Loop benches on stand-in loads: loop_lna crossed at 341 kHz on 0.5 pF
       to vcm while the first stage's closed-loop pole in the channel was
       1.1 MHz; stand-in diodes on the bias outputs.
     - moderate
     - Each loop is broken inside the channel, with its real next stage, the
       bias cell, the electrode and the sampler; one shared Tian include.
     - Rows lna_stability (both configurations), stage2_stability and
       buffer_stability.
   * - The startup bench's operating point came from ngspice's transient
       fallback.
     - minor
     - The ramp starts from 0 V on every node with uic: the supply, vcm, the
       trim pins and the sampler's clock all ramp from 0 V, so no operating
       point is solved.
     - Rows startup_time and startup_current, with no fallback note.

Review of the specification built
---------------------------------

The signed-off channel, its first stage drawn, was reviewed before it goes
into an array: its configurations, the first stage's netlist and layout
script, the psrr, overload and fixture benches, the model and the datasheet
were read, the whole CI was run on a clean clone with an empty HOME, and
outside it another mismatch draw, further corner crossings and input steps
were run. Each fault below was repaired in the next landing, or stands open in
signoff/pending with its best figure.

.. list-table::
   :header-rows: 1
   :widths: 28 9 33 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - No operating point in about one mismatch sample in a hundred (sample
       10027 at ff_hot, sample 70068 at tt) and at skewed crossings of the
       specification's ranges (sf and fs, 3.0 or 3.6 V, 70 C), where the
       starting guesses, made at the three sign-off corners, led ngspice to
       give up or to hand back a power-up snapshot as its operating point.
     - serious
     - Power-up transients of the failing cases from 0 V showed no latch in
       any block, so the solver lost the state. Every bench now solves its
       operating point in settle mode (rst high, each feedback capacitor
       shorted), carries each node as a nodeset, releases rst and converges
       by Newton from there; the guesses are gone and ngspice's transient
       fallback is off, so a lost state is an error, never a number. The
       first stage's tail filter got a settle switch (MTS) too, since its
       node had no DC path but 2 GOhm and lost the settled solve in a
       quarter to half of the mismatch samples.
     - ``make crossings`` (19 crossings, sf and fs at both supplies and
       temperatures with either passive end) and ``make mismatch`` (seeds 1
       and 7 at tt and ff_hot, and the lower corner's worst crossing): every
       run converged, 500 mismatch samples among them; recorded in "Corner
       crossings", section 4.2, and the datasheet, section 6.
   * - Two seconds to come up: after a 10 us supply ramp stage 2's input
       node sat 1.1 to 1.5 V above vcm and its stack discharged it at 0.4 pA.
     - serious
     - Settle mode: a pin rst and, in each stage, an NMOS switch with a
       half-size charge dummy across the feedback capacitor. The output is
       back within 10 mV of rest 113 ms after the ramp at tt, not within
       the 5 ms aimed at: the ramp strands stage 2's stack nodes and element
       gates, which its 0.55 nA replica brings back only after the release
       (four attempts recorded).
     - Rows settle_release (met), powerup (open in signoff/pending with its
       best figure) and overload_settle (open, out of reach: the electrode's
       own relaxation after the 10 pC that C1 draws leaves 48 to 60 mV at
       5 ms); ``make settle``.
   * - Supply and reference rejection 25 to 27 dB: 1 mV on vdd was 50 uV at
       the input, through the input pair's gate-to-well capacitance.
     - serious
     - The pair's n-well on its own source (the tail), the tail mirror's
       gates filtered to 40 Hz by a replica-biased pseudo-resistor and
       2.16 pF to vdd so the bias cell's flicker stays out. The second path
       was the pair's gate poly and metal over its n-well, which the
       extraction counts as wiring to the well's net: the well itself moved
       to the tail. vcm is the pair's reference input, so its rejection is
       about 0 dB by nature, and the array must keep vcm quiet.
     - Row psrr (at least 50 dB at 1 kHz and 50 kHz) at every corner on the
       extracted first stage; rows noise and noise_low; the planted layout
       fault with the well tied back to vdd.
   * - A stock python refuses pip, so .ci/run stopped on a fresh machine, and
       make sim stopped on a fresh clone with no layout, and ran 50 mismatch
       samples.
     - moderate
     - numpy, pytest and matplotlib in a virtual environment under build/,
       first on PATH for every target; make sim builds the layout and runs
       each bench once at tt.
     - .ci/run with Debian's python3 first on PATH and with this machine's,
       each with an empty HOME; make sim on a fresh clone.
   * - The lower corner's worst case lies outside the sign-off corners: fl
       goes as 1/(R C T), highest cold with the passives at bcs, where the
       mean + 3 sigma reached 197 to 205 Hz against 200 Hz.
     - moderate
     - fl centred lower: the replica's current source MPX from 2 x 0.4/20 to
       2 x 0.38/20. 100 samples at ss_cold_bcs on the drawn first stage
       give mean 127.0 Hz and mean + 3 sigma 171.7 Hz (202.8 Hz over 30
       samples before).
     - ``make mismatch`` at ss_cold_bcs (seed 7), recorded in the datasheet,
       section 6.

Review of the tile's plan
-------------------------

The plan of the 4 x 4 tile (the architecture, "The channel in its array",
part B and its budgets) was reviewed before any of it was built, against the
specification, the tile's locked limits, the channel's documents and benches,
and the source paper's sections 2.4 and 2.5. Each fault below was fixed in
the plan; the last column says what covers it now, and what does not yet.

.. list-table::
   :header-rows: 1
   :widths: 28 9 33 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19. Tile gain measured on the roll-off: tones of 10-20 kHz lose
       0.64 dB at 20 kHz to the upper corner (1.05 dB at ss_cold's
       untrimmed 38 kHz), so the worst channel is 0.85-1.25 dB off against
       0.5, and 200 us cannot separate 16 tones to -60 dB.
     - serious
     - Steps of distinct amplitude (0.40 to 0.85 mV, 0.03 mV apart), one
       slot apart, after rst is released; gain from each channel's samples
       against its own step, with a line through the samples before it and
       one through the plateau 20 us after it, so that the high-pass decay
       is fitted out.
     - Rows tile_function_tt and tile_function (benches/tile/tile.sp and
       tile_post.py). Not yet covered: the whole tile finds no operating
       point, because of the power-on reset's DC state (Design failures,
       Tile, note 2); both rows stand open in signoff/pending with no
       figure.
   * - 20. Tile CPU time: at 0.32 CPU-s per us a channel, 200 us of tile
       is over an hour a corner.
     - serious
     - The logic as a digital source through d_cosim; the tile's run
       budgeted from measured runs. Measured: sixteen channels with their
       readout switches, column lines and clocked samplers ran 10 us in
       170 time points, 1.5 CPU-s per us after a 100 s operating point, once
       each unit had its own vcm node (Design failures, Tile, note 1); the
       logic alone costs 1-2 CPU-s for 200 us (ctrl_cosim).
     - The README's CPU table. The whole tile's run is not measured yet,
       since it does not start (note 2).
   * - 21. One vcm takes all the switched charge: the column reset's 30 nA
       into vcm behind 1 kOhm passes to every output at -50 dB.
     - serious
     - A second reference vcmr for the column resets and the column ADCs;
       the bath on its own reference electrode; the input pair's well on
       its source (the channel's supply and reference rejection).
     - vcmr and the bath's reference electrode are in spice/tile.spice and
       the tile's bench; the row tile_crosstalk (at most -60 dB, project)
       has no figure yet (note 2).
   * - 22. Power-up leaves the level shifters at random: 99 % that some
       electrode sits on an enabled stimulation buffer, and rx switches may
       short a column.
     - serious
     - A power-on reset in the vdd domain (por) forces every shifter's
       output to its safe level in either supply order; ls forces low, lsh
       forces high; the logic holds rst for 110 us (88 slots) after its
       reset.
     - por_ls (one ls and one lsh behind por, vdd first and vddd first):
       0 violations at tt, ss_cold and ff_hot, rows ls_safe and por_delay
       (141 us at tt, 125 us at ff_hot); ctrl_cosim: the logic's outputs
       are safe at the operating point and during reset. The project row
       por_safe on the whole tile is not built (pending tile-por-safe).
   * - 23. Stimulation switch outside the loop, and opened on a charged
       electrode: 2.6 kOhm of switch leaves 0.2 V against 8 mV at 8.3 us,
       and opening tx at the last DAC value leaves 0.32 V after 2 ms.
     - serious
     - The stimulation buffer senses the electrode side of its tx switch
       (and its own output while tx is open, so that closing tx does not
       kick the electrode); the logic holds tx 100 us after stim_go falls,
       the line back at the bath's level.
     - Rows stim_function_tt, stim_function and stim_stability (stim,
       loop_stim): settled in 2.92, 3.88 and 2.58 us at tt, ss_cold and
       ff_hot, against 8.3; phase margin 70.9 to 71.6 deg. ctrl_cosim:
       tx_on_us 100.16. The project row stim_recovery is not built
       (pending tile-stim-recovery).
   * - 24. Column buffer fed by the tile bias: 58.8 deg at ff_hot (1.30 uA).
     - moderate
     - Input pairs in moderate inversion; compensation mostly into the NMOS
       cascode, 0.42 and 0.05 pF.
     - colbuf_stability, loop_colbuf on the tile bias: 68.9 deg.
