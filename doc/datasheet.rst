.. --------------------------------------------------------------------------
.. datasheet.rst: recording channel datasheet, IHP SG13G2
.. --------------------------------------------------------------------------

Recording channel for a CMOS microelectrode array
=================================================

1. Design
---------

The channel amplifies the signal of one platinum-black electrode of a CMOS
microelectrode array, on which cardiomyocytes and neurons are cultured, by
60 dB in a band from about 100 Hz to 50 kHz. It drives the column ADC, which
samples it at 200 kS/s on 2 pF. It is built from the sg13_hv MOS devices,
cap_cmim capacitors and rppd resistors of IHP SG13G2, for 3.3 V (3.0 to 3.6 V)
and 0 to 70 C.

Two capacitive-feedback stages set the gain. The first stage has a gain of
C1/C2 = 100 and its feedback pseudo-resistors set the lower corner. The second
stage has a gain of C3/C4 = 10, and its closed-loop pole is the upper corner,
fh = beta2 gm2 / (2 pi Cc). Its transconductance comes from a constant-gm bias
on rppd, so gm2 goes as 1/R and the corner moves only with the product of the
rppd and cap_cmim corners. A 5-bit current DAC on stage 2's bias takes that
spread out once per part, at 27 C and 3.3 V. The first stage's own closed-loop
pole stays at least three times higher at every corner. A class-AB buffer
drives the sampling load.

The channel carries over the two-stage band-pass of "CMOS microelectrode
array for the monitoring of electrogenic cells" (Biosensors and
Bioelectronics, 2004).
There the first stage amplified by 100 and its internally compensated op-amp's
dominant pole set the upper corner, which was expected to vary between 20 and
100 kHz with the process (section 2.5). A switched-capacitor second stage
set the 100 Hz high-pass at a gain of 10. The measured channel had 95 ± 5 Hz,
72 ± 10 kHz and 59.2 ± 0.3 dB (section 3.3). The table below lists what was
changed here and why.

.. list-table::
   :header-rows: 1
   :widths: 22 34 44

   * - Item
     - 2004 channel
     - This channel
   * - Upper corner
     - dominant pole of the first op-amp, set by its bias and compensation,
       72 ± 10 kHz against 50 kHz
     - closed-loop pole of stage 2 on a constant-gm bias, so it follows
       1/(R C) of the kit's passives only, trimmed once at 27 C and 3.3 V to
       46.0 to 52.5 kHz over supply, temperature and process (section 5.2)
   * - Lower corner
     - switched-capacitor high-pass in the second stage
     - pseudo-resistors across C2 in the first stage, each element
       replica-biased from the bias cell so that its conductance follows a
       current rather than a threshold, and stage 2's own corner lies below
       it. The channel has no clock of its own.
   * - Electrode coupling
     - electrode on the gate of the first op-amp
     - electrode on C1 (100 units of 100 fF) into the first stage's
       summing node, so that the electrode's DC potential does not reach the
       amplifier
   * - First stage's pole
     - the upper corner itself
     - kept at least three times above 50 kHz (433 kHz or more at every
       trim code and corner), so that it does not spread the upper corner
   * - Output
     - buffer into an analog multiplexer
     - class-AB buffer settling a 0.5 V step on 2 pF within each 2.45 us
       track phase (section 5.2)

The channel holds four blocks and no devices of its own (spice/channel.spice).
The block diagram shows them.

::

                             C2 || 6 pseudo-R          C4 || 8 pseudo-R
                              +----||----+              +----||----+
                              |          |              |          |
    bath --[electrode]-- in --+--C1--+---[lna]--- o1 ---+--C3--+---[stage2]--- o2 ---[buffer]--- out --> switch + 2 pF
    (vcm)                  x100      |  + at vcm         x10   |  + at vcm        unity gain
                                     |                         |                      |
                             ib_lna  +----------[bias]---------+ ib_s2       ib_buf --+
                                                t4..t0 (trim)

The blocks' contents are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Block
     - Contents
   * - lna
     - Cascoded current-mirror OTA with a PMOS input pair. C1 = 100 and
       C2 = 1 unit of 100 fF in a common-centroid array with a dummy ring, 6
       replica-biased pseudo-resistor elements across C2 and a diode clamp
       each way across C2 for overload. Drawn (section 11).
   * - stage2
     - Miller two-stage OTA with an NMOS pair of the bias core's type and
       length. C3 = 10 and C4 = 1 unit of 48.7 fF, and 8 replica-biased
       pseudo-resistor elements across C4.
   * - bias
     - NMOS beta multiplier, K = 4, on rppd, with a cascoded PMOS mirror and
       start-up. A binary-weighted 5-bit DAC of one unit device (14 + code
       units) feeds a cascoded ib_s2 output.
   * - buffer
     - Rail-to-rail input and class-AB output at unity gain.

2. Pins
-------

The pins of the channel are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 16 10 62

   * - Pin
     - Type
     - Direction
     - Range
   * - vdd
     - power
     - in
     - 3.0 to 3.6 V
   * - vss
     - ground
     - in
     - 0 V
   * - in
     - signal
     - in
     - the electrode, AC-coupled, with its DC level set by the first stage
   * - vcm
     - signal
     - in
     - vdd/2, held by the tile, with the bath at the same potential
   * - out
     - signal
     - out
     - vcm ± 0.5 V into the sampling switch and 2 pF
   * - rst
     - digital
     - in
     - settle mode, 0 or vdd, high to hold both stages' high-pass states at rest
   * - t4..t0
     - digital, static
     - in
     - trim word, 0 or vdd, nominal code 01011 (11)

3. Operating conditions
-----------------------

Every figure in this datasheet is taken under the conditions below unless its
section says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Condition
     - Typical
     - Range
   * - Supply vdd
     - 3.3 V
     - 3.0 to 3.6 V
   * - Temperature
     - 27 C
     - 0 to 70 C
   * - vcm and the bath
     - vdd/2
     - one source through 1 kohm
   * - Source
     - the electrode of section 4
     -
   * - Load
     - sg13_hv transmission gate and 2 pF cap_cmim
     - held in track for small-signal figures, and clocked at 200 kHz with
       5 ns edges for sampled ones, the capacitor reset to vcm in each hold
       phase
   * - Trim pins
     - code 11
     - driven through 1 kohm, code set by the trim procedure (section 9)
   * - Signal at the electrode
     - 0.5 mV peak
     - output swing vcm ± 0.5 V

The three sign-off corners pair the process with the supply, the temperature
and the passives as follows.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 14 48

   * - Corner
     - MOS
     - Supply
     - Temperature
     - rppd, cap_cmim
   * - tt
     - tt
     - 3.3 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 3.0 V
     - 0 C
     - wcs (high resistance and capacitance)
   * - ff_hot
     - ff
     - 3.6 V
     - 70 C
     - bcs

4. Electrode model
------------------

The source is a 900 um2 platinum-black electrode. It is modelled as a
constant-phase element of exponent 0.8, shunted by a 300 kohm charge-transfer
resistance, in series with a 5 kohm solution resistance. The element is fitted
to 48.4 kohm at 1 kHz, the modulus measured on 900 um2 platinum-black
electrodes in "CMOS microelectrode array for the monitoring of electrogenic
cells" (section 3.2). The benches hold it as an R-C ladder, written by
benches/electrode_fit.py, that matches the constant-phase element within
1.11 % from 10 Hz to 1 MHz, and its resistors make the electrode's thermal
noise in every noise figure. The impedance of the whole model at three
frequencies, computed from its elements, is given below.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Frequency
     - abs(Z)
     - Re(Z)
   * - 100 Hz
     - 191 kohm
     - 157 kohm
   * - 1 kHz
     - 48.0 kohm
     - 25.2 kohm
   * - 50 kHz
     - 6.0 kohm
     - 5.7 kohm

The bath is driven from vcm through the electrode, so every gain in this
datasheet is from the source behind the electrode to the channel's output.

5. Results
----------

5.1 Runs
~~~~~~~~

Each figure below names the run that made it. In every channel figure the
first stage is its drawn layout, extracted by Magic (capacitance only), and
stage 2, the bias cell and the buffer are their schematics with estimated wire
loads. The runs are listed below. CI is the sign-off itself, and its
spec/values.csv gives every row at every corner; the other runs are records
made outside CI on the same circuits and benches.

.. list-table::
   :header-rows: 1
   :widths: 8 62 30

   * - Run
     - Command
     - Gives
   * - CI
     - ``bash .ci/run`` on a clean clone of commit 0385f73, with an empty
       HOME and Debian's python3 first on PATH, so ``signoff run`` on
       signoff/channel.toml and signoff/lna.toml
     - every row at every corner, the faults and the verdicts: SIGNOFF PASS
       for lna, SIGNOFF OPEN for channel, whose open items are the rows
       powerup and overload_settle and the listed fault miss (section 7).
       The run of commit 32df102, which differs only in a planted fault and
       the powerup bench's operating point, gave the same figures, and so did
       the run of 8444202, which adds the startup bench's tolerances, but for
       the bias settling at ss_cold after the 10 us ramp (0.56 us).
   * - R3
     - ``signoff sim signoff/channel.toml power --corner ss_cold,ff_hot
       --samples 0 -j 2``
     - supply power at ss_cold and ff_hot, which no row bounds
   * - R4
     - ``make datasheet JOBS=4``, its ac bench at every trim code
     - sections 5.3 and 5.4
   * - R5
     - ``make datasheet JOBS=4``, its noise_density bench
     - section 5.5

5.2 Specification
~~~~~~~~~~~~~~~~~

The table gives every row of the specification, and the project's rows beside
them, at each corner. Every figure is from the transistors (the first stage
extracted, the other blocks schematic), except the model's rows, which compare
the model with the transistors or give the model's own figure. The specification's seven binding rows carry their
numbers in parentheses. The upper corner is after trim at 27 C and 3.3 V, over
3.0, 3.3 and 3.6 V and 0, 27 and 70 C at each process corner, so its cells give
the range of nine points. Every other row is at trim code 11. Stretch rows gate
nothing and are printed for information.

.. list-table::
   :header-rows: 1
   :widths: 26 13 12 12 12 10 15

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Run
     - Status
   * - Midband gain at 1 kHz, dB (1)
     - 59.5 to 60.5 dB
     - 60.01
     - 60.01
     - 59.98
     - CI
     - met
   * - Upper corner after trim, kHz (2)
     - 45 to 55 kHz
     - 47.24 to 52.85 (code 12)
     - 46.12 to 52.64 (code 26)
     - 46.91 to 51.82 (code 2)
     - CI
     - met
   * - Upper corner at code 11, kHz (stretch)
     - 45 to 55 kHz
     - 46.43 to 51.89
     - 37.96 to 42.53
     - 57.85 to 64.45
     - CI
     - missed at ss_cold and ff_hot
   * - Lower corner, Hz (3)
     - at most 200 Hz
     - 85.8
     - 81.2
     - 90.8
     - CI
     - met
   * - Lower corner band, Hz (stretch)
     - 70 to 140 Hz
     - 85.8
     - 81.2
     - 90.8
     - CI
     - met
   * - Input-referred noise, 100 Hz to 50 kHz, electrode included, uVrms (4)
     - at most 12 uVrms
     - 5.13
     - 4.89
     - 5.49
     - CI
     - met
   * - Noise, uVrms (stretch)
     - at most 8 uVrms
     - 5.13
     - 4.89
     - 5.49
     - CI
     - met
   * - THD, 0.5 mV peak at 1 kHz, sampler in track, % (5)
     - at most 1 %
     - 0.047
     - 0.052
     - 0.044
     - CI
     - met
   * - Gain spread under mismatch, one sigma of 50 samples, dB (6)
     - at most 0.1 dB (3 sigma at most 0.3 dB)
     - 0.018
     -
     -
     - CI
     - met
   * - Supply power, sampler clocked, uW (7)
     - at most 150 uW at tt
     - 133.1
     -
     -
     - CI
     - met at tt, the only corner that the row bounds
   * - Sampled gain, whole channel, dB
     - 59.5 to 60.5 dB
     - 59.97
     - 59.96
     - 59.95
     - CI
     - met
   * - First stage's closed-loop pole, in the channel, kHz
     - at least 150 kHz
     - 593
     - 484
     - 712
     - CI
     - met
   * - First stage phase margin, in the channel, deg
     - at least 60 deg
     - 84.6
     - 87.1
     - 73.5
     - CI
     - met
   * - Stage 2 phase margin, deg
     - at least 60 deg
     - 97.7
     - 98.8
     - 97.4
     - CI
     - met
   * - Buffer phase margin, 2 pF load, deg
     - at least 60 deg
     - 73.1
     - 75.3
     - 69.0
     - CI
     - met
   * - Bias settled after a 10 us and a 1 ms supply ramp, us
     - at most 100 us
     - 0.00
     - 0.00 to 0.55
     - 0.00
     - CI
     - met
   * - Core current after start-up, uA
     - at least 0.1 uA
     - 1.03
     - 0.84
     - 1.34
     - CI
     - met
   * - Model's upper corner against the transistors, % (section 10)
     - at most 5 %
     - 1.14
     - 0.52
     - 2.33
     - CI
     - met
   * - Model's upper corner at code 0, kHz (section 10)
     - at most 50 kHz
     - 37.70
     - 31.49
     - 45.53
     - CI
     - met
   * - Model's upper corner at code 31, kHz (section 10)
     - at least 50 kHz
     - 65.29
     - 53.30
     - 80.23
     - CI
     - met
   * - Trim DAC, code 0 over code 11
     - 0.53 to 0.57
     - 0.560
     - 0.560
     - 0.560
     - CI
     - met
   * - Trim DAC, code 31 over code 11
     - 1.78 to 1.82
     - 1.799
     - 1.799
     - 1.799
     - CI
     - met
   * - Trim DAC, steps against the nominal LSB
     - 0.5 to 1.5 LSB
     - 0.987 to 1.008
     - 0.885 to 1.120
     - 0.965 to 1.033
     - CI
     - met, monotonic
   * - Supply rejection, the lower of 1 kHz and 50 kHz, dB (section 8)
     - at least 50 dB
     - 60.49
     - 59.91
     - 60.12
     - CI
     - met
   * - Output step at the release of rst, mV (section 7)
     - at most 50 mV
     - 9.9
     - 2.7
     - 21.0
     - CI
     - met
   * - Output within 10 mV of rest after power-up in settle mode, ms (section 7)
     - at most 5 ms
     - over 6
     - over 6
     - over 6
     - CI
     - open: the run ends at 6 ms unsettled
   * - Output within 10 mV of rest after a 1 V step, rst pulsed, ms (section 7)
     - at most 5 ms
     - over 5.2
     - over 5.2
     - over 5.2
     - CI
     - open, out of reach: the run ends at 5.2 ms unsettled

The CI run judged every row above at the corners that the row names, the gain
spread on 50 mismatch samples at tt, and the first stage's phase margin once
more on the drawn first stage alone (signoff/lna.toml, the same loop_lna bench
on the extraction, 73.5 deg worst at ff_hot). It ended SIGNOFF PASS for lna
and SIGNOFF OPEN for channel, whose only open rows are the project's powerup
and overload_settle. Supply power is bounded at tt only. At ss_cold and ff_hot
the channel draws 98.7 and 187.7 uW (R3), which no row bounds. With the
sampler clocked the buffer settles each 0.5 V step on 2 pF to within 0.38,
0.48 and 0.30 mV of its input at the end of the track phase at tt, ss_cold and
ff_hot (settle_err_mv of the function bench, CI).

5.3 Frequency response
~~~~~~~~~~~~~~~~~~~~~~

The plot shows the gain from the source behind the electrode to the output at
each corner, at the code that the trim bench chose for that process corner at
27 C and 3.3 V in the CI run (tt 12, ss_cold 26, ff_hot 2). The curves are
runs of R4 at the corner's own supply and temperature. The grey band is the
upper corner's 45 to 55 kHz.

.. image:: response_corners.png
   :alt: Frequency response at tt, ss_cold and ff_hot after trim

At these codes R4 gives a gain of 60.01, 60.01 and 59.98 dB at 1 kHz, a lower
corner of 85.6, 76.9 and 92.2 Hz and an upper corner of 50.43, 50.21 and
48.40 kHz at tt, ss_cold and ff_hot. Above the upper corner the gain falls at
about 20 dB a decade up to the first stage's pole and faster beyond it.

5.4 Upper corner and trim code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plot gives the upper corner at each of the 32 codes at each corner, from
R4. The circles mark the code that the trim chose for that process corner.
Each corner's curve is at its own supply and temperature, while the trim is
made at 27 C and 3.3 V, so a circle need not sit on 50 kHz.

.. image:: trim_codes.png
   :alt: Upper corner against trim code at tt, ss_cold and ff_hot

Over the 32 codes the corner spans 37.43 to 64.06 kHz at tt, 31.08 to
52.61 kHz at ss_cold and 45.29 to 77.78 kHz at ff_hot (R4). It rises with every
code. A step is 3.5 % of the corner at code 0 and 0.9 % at code 31, because gm2 goes as the square root of
the DAC current of 14 + code units, so the trim's quantisation is largest at
the fast corner's low codes. The first stage's pole stays at 426 kHz or more at
every code and corner.

After trim the corner moves by -3.9 to -4.7 % from 27 C to 70 C and by +2.8 to
+3.6 % from 27 C to 0 C, and by -3.0 to +2.2 % over 3.0 to 3.6 V (trim bench,
CI).

5.5 Noise
~~~~~~~~~

The plot gives the input-referred noise density, electrode included, at each
corner at code 11 (noise_density bench, R5). The output noise of .noise is
referred to the source behind the electrode, so that the electrode's own
thermal noise is part of it. The grey band is the specification's 100 Hz to
50 kHz.

.. image:: noise_density.png
   :alt: Input-referred noise density at tt, ss_cold and ff_hot

The density is 50.3, 48.4 and 53.6 nV/sqrt(Hz) at 1 kHz and 23.4, 23.0 and
24.3 nV/sqrt(Hz) at 10 kHz at tt, ss_cold and ff_hot (R5). The same runs give
the noise bench's band figures, 5.13, 4.89 and 5.49 uVrms, which equal CI's.
Above the upper corner the input-referred density stays flat, because the first
stage's noise and the signal pass through the same stage 2 pole. ngspice has no
periodic noise analysis, so every noise figure is from .noise with the sampler
held in track, and the sampler's own kT/C noise is not in it.

6. Corner crossings and mismatch
--------------------------------

6.1 Mismatch
~~~~~~~~~~~~

The lower corner's spread under mismatch was recorded outside CI by ``make
mismatch JOBS=4``, which runs 100 samples of the ac bench at tt and at ff_hot
with seeds 1 and 7, and at ss_cold_bcs, the lower corner's worst crossing,
with seed 7, first stage extracted, each operating point solved in settle mode.
All 500 samples converged. The table gives the result.

.. list-table::
   :header-rows: 1
   :widths: 14 8 9 9 10 9 9 12 10

   * - Corner
     - Seed
     - Mean
     - Sigma
     - Sigma/mean
     - Min
     - Max
     - Mean + 3 sigma
     - Gain sigma
   * - tt
     - 1
     - 84.1 Hz
     - 9.5 Hz
     - 11.3 %
     - 61.4 Hz
     - 106.0 Hz
     - 112.7 Hz
     - 0.020 dB
   * - tt
     - 7
     - 83.5 Hz
     - 9.7 Hz
     - 11.6 %
     - 53.8 Hz
     - 105.9 Hz
     - 112.4 Hz
     - 0.021 dB
   * - ff_hot
     - 1
     - 89.4 Hz
     - 9.0 Hz
     - 10.1 %
     - 66.9 Hz
     - 111.2 Hz
     - 116.5 Hz
     - 0.021 dB
   * - ff_hot
     - 7
     - 88.8 Hz
     - 9.2 Hz
     - 10.4 %
     - 59.4 Hz
     - 109.2 Hz
     - 116.4 Hz
     - 0.021 dB
   * - ss_cold_bcs
     - 7
     - 127.0 Hz
     - 14.9 Hz
     - 11.7 %
     - 79.7 Hz
     - 163.3 Hz
     - 171.7 Hz
     - 0.024 dB

The CI run's 50 samples at tt gave a gain sigma of 0.018 dB (binding row 6).
The trim takes the upper corner's spread out with the process corner, since it
is made on each part.

6.2 Corner crossings
~~~~~~~~~~~~~~~~~~~~

Each block's shortest bench was run once, outside CI, at three crossings of the
specification's ranges that the sign-off corners do not pair: ss at 3.0 V and
0 C with the passives at bcs (ss_cold_bcs), ff at 3.0 V and 70 C with bcs
(ff_hot_3v0), and ff at 3.6 V and 70 C with wcs (ff_hot_wcs). The figures are
recorded in "Corner crossings" (section 1), from ``make crossings``. Every
bench found its operating point at every crossing, and every stability,
start-up, gain and lower-corner row holds there. The table summarises them.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - ss_cold_bcs
     - ff_hot_3v0
     - ff_hot_wcs
   * - Phase margin, first stage, stage 2, buffer, deg
     - 84.3, 99.5, 70.4
     - 74.0, 98.4, 68.9
     - 80.4, 97.0, 74.6
   * - Gain at 1 kHz, dB
     - 59.87
     - 59.88
     - 59.92
   * - Lower corner, Hz
     - 153.5
     - 106.8
     - 66.5
   * - First stage's pole, kHz
     - 733
     - 725
     - 543
   * - Upper corner at code 11, kHz (no row)
     - 60.4
     - 58.4
     - 41.3

The lower corner's stretch band of 70 to 140 Hz is missed at both passive
extremes, since the corner follows 1/(R C) of the passives.

6.3 Lower corner at its worst crossing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The lower corner is highest cold with the passives at bcs, which no sign-off
corner pairs; ss_cold_bcs is the worst of all nineteen crossings (153.5 Hz
nominal before the change below, 131.1 Hz after it; "Corner crossings",
section 4.2). 30 mismatch samples there and at tt, seed 7, on the
drawn first stage::

    signoff sim benches/crossings.toml ac --corner ss_cold_bcs --samples 30 --seed 7 -j 2
    signoff sim signoff/channel.toml ac --corner tt --samples 30 --seed 7 -j 2

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 14 14 22

   * - MPX, corner
     - Mean
     - Sigma
     - Sigma/mean
     - Range
     - Mean + 3 sigma
   * - 2 x 0.4/20, ss_cold_bcs
     - 146.3 Hz
     - 18.8 Hz
     - 12.9 %
     - 110 to 177 Hz
     - 202.8 Hz
   * - 2 x 0.38/20, ss_cold_bcs
     - 122.5 Hz
     - 16.4 Hz
     - 13.4 %
     - 91 to 150 Hz
     - 171.7 Hz
   * - 2 x 0.4/20, tt
     - 96.9 Hz
     - 12.6 Hz
     - 13.0 %
     - 73 to 118 Hz
     - 134.6 Hz
   * - 2 x 0.38/20, tt
     - 80.6 Hz
     - 10.8 Hz
     - 13.4 %
     - 60 to 99 Hz
     - 112.9 Hz

The schematic's MPX is now 2 x 0.38/20 (Design failures, First stage, note 14),
which puts the lower corner about 17 % lower everywhere: 84.2 Hz at tt, 79.6 Hz
at ss_cold and 89.1 Hz at ff_hot, inside the stretch band. The runs at 0.38 um
used a scratch copy of the layout script with that one size; the drawn layout
now carries it, and ``make mismatch`` (section 6.1) gives a mean + 3 sigma of
171.7 Hz at ss_cold_bcs over 100 samples.

6.4 Skewed silicon and operating points
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make crossings`` also runs sf and fs silicon at 3.0 and 3.6 V, 0 and 70 C,
with the passives at either end ("Corner crossings", section 3). The ac bench
held the gain and lower-corner rows at twelve of the sixteen. At sf_3v0_hot_wcs,
fs_3v0_hot_wcs and fs_3v6_hot_bcs it found no operating point, and at
sf_3v0_hot_bcs it took the transient fallback's end state, a point some
microseconds into a power-up (gain -36 dB); sample 70068 at tt (seed 7) was lost
the same way, while sample 10027 at ff_hot (seed 1) converged on this commit
through gmin stepping. Powered up from 0 V in a transient, the channel comes up
normally at sf_3v0_hot_bcs and in sample 70068: the losses are the solver's,
not a second state of the circuit. Every bench that solves an operating point
now solves it in settle mode first (rst high), carries it into the released
solve as nodesets and converges by Newton from there, with no starting guesses
and with ngspice's transient fallback turned off, so that a lost operating
point is an error, never a number. With the first stage as its schematic, the
four lost crossings then gave 59.87 to 59.92 dB, sample 70068 59.92 dB and
88.8 Hz, and sample 10027 59.84 dB and 90.1 Hz, and every run of 70 samples at
tt (seed 7) and 27 at ff_hot (seed 1) converged ("Corner crossings", section
4; Design failures, Channel, note 20). On the drawn first stage the settled
solve first needed a DC path for the tail filter's node tg, which MTS gives in
settle mode (Channel, note 21); then every ac and loop run of the nineteen
crossings and all 500 samples of section 6.1 converged ("Corner crossings",
section 4.2).

7. Power-up and overload recovery
---------------------------------

The pin rst puts the channel in settle mode. While it is high, an sg13_hv
NMOS switch across each stage's feedback capacitor (C2 in the first stage,
C4 in stage 2) joins the summing node inn to the feedback node fb, in parallel
with the pseudo-resistor stack, so that each stage follows vcm at unity gain
and its input capacitor is recharged within microseconds. Each switch is
0.6/0.45 um (12 kohm on at tt), and a dummy on inn, driven by a complement of
rst made inside the core from vdd, takes back the switch's charge as it turns
off. With rst high every stage input has a DC path, so the operating point in
settle mode converges without starting guesses.

The table gives the output's step as rst falls, from the settle_release bench
(the operating point solved with rst high, rst released through 1 kohm with
5 ns edges, the step between the output just before and 20 to 40 us after the
release), first stage drawn and extracted (CI run, section 5.1).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Step at release, mV (limit 50)
     - 9.9
     - 2.7
     - 21.0
   * - Output in settle mode against rest, mV
     - -1.0
     - -0.3
     - -5.6

Rest is the output's operating point with rst low. In settle mode the output
sits at vcm plus the stages' offsets, and with rst low the leakage of each
stack's nodes into its pseudo-resistors adds the few millivolts of the second
line, which decay after a release with stage 2's high-pass time constant.

Two planted faults aim at stage 2's settle switch. The first,
tests/faults/settle_switch_ten_wide.patch, draws MRS 6 um wide in place of
0.6 um: its charge is then ten times what the dummy takes back, the output
steps by 159, 141 and 189 mV at release at tt, ss_cold and ff_hot (on a
patched copy), and CI requires the row settle_release to fail. The second,
tests/faults/settle_switch_on_rstb.patch, wires the switch's gate to the
core's complement of rst, so that it shorts C4 whenever the channel records:
the noise bench gives 55,000 and 30,000 uVrms at ss_cold and ff_hot against
the row's 12, but at tt the benches' settled operating point, which leans on
that switch, is not found, and the row errors there instead of failing. CI
does not count an error as a catch, so that fault is a listed miss in
signoff/pending.

The settle mode does not bring the channel up within 5 ms. After a 10 us
supply ramp with rst high until 100 us after it, the output is still 13.0,
14.8 and 54.9 mV from rest 6 ms after the start of the ramp at tt, ss_cold and
ff_hot (powerup bench, CI; 51, 40 and 21 mV on the schematic first stage
before MTS). The ramp leaves the inner nodes of stage 2's
pseudo-resistor stack between 0.2 and 3.4 V, which no switch across C4
reaches, and they discharge through the elements into stage 2's input after
the release (Design failures, Channel, notes 14 and 16). Holding every
element on during settle brings those nodes to vcm within 100 us, but the
elements' channel charge must then leave through eight elements in series as
they turn off. With the elements' length L and n elements, the charge left on
the inner nodes is about (2n)^2 L^2 / (pi^2 mu T) in volts, where T is the time
that the element gates take for each e-fold of conductance at the end of the
release. For stage 2 (n = 8, L = 80 um) that is 5 mV only for T = 1 ms, so the
release alone takes several milliseconds. A switch from each inner node to
its stage's inn during settle (a fourth attempt, note 17) holds the nodes at
vcm, but stage 2's element gates then lag: they come down from the supply on
the replica's 0.55 nA and are still 0.7 V above their working level at the
release, and each switch's charge kicks its node by some tenths of a volt;
the output was 17 to 109 mV off rest at 6 ms, and the new devices' leakage
moved rest by 3 to 4 mV at tt. The powerup row needs a stack with fewer or
shorter elements, whose bias settles within the 100 us of settle.

With the settle mode as it is, the output comes within 10 mV of rest 113 ms
after the start of a 10 us ramp at tt, and stays there (``signoff sim
signoff/channel.toml powerup --corner tt --at tstop=400m``, outside CI). On
the way it swings from +91 mV at the release to -105 mV at 12.8 ms and back,
as stage 2's stack re-centres with its high-pass time constant. Without the
settle mode it took 2.1 s.

After a 1 V electrode step with rst pulsed for 100 us once the step's 200 us
ramp is over, the output is still 145, 205 and 84 mV from rest 5.2 ms after
the step at tt, ss_cold and ff_hot (overload_settle bench, note 15). Part of
it is the electrode's own relaxation after it has given C1 its 10 pC. A
drift slower than the lower corner reaches the output as gain times the first
stage's time constant times its slope, whatever the channel did before. At
the end of the run the electrode node still moves by 35, 37.5 and 30 uV/ms,
which alone gives 56, 60 and 48 mV at the output (the bench's estimate with a
gain of 1000 and a 100 Hz corner). The rest is left by the stacks' inner
nodes, as at power-up. A 10 mV limit at 5 ms would need the electrode to drift
by less than 6 uV/ms, which it does only about 9 ms after the step, so the
overload_settle row is out of reach with this electrode and a 100 Hz lower
corner, whatever the settle mode does. Two more attempts raised the first
stage's lower corner by its elements' bias (the sink of each element's
replica, 1.0 to 1.05 and 1.115 um wide, in a netlist edited by hand, at tt):
at 137 Hz, the top of the stretch band, the output was still 61 mV from rest
at 5.2 ms; at 197 Hz, the specification's largest lower corner, it was back
within 10 mV at 5.07 ms, still over the row's 5 ms, with the lower corner at
its limit at tt; the corner lies 8 % higher at ff_hot than at tt (110 against
102 Hz, section 5), so there it would break the 200 Hz limit. The rows powerup and overload_settle are unmet and
listed as open items.

The settle_power bench (``make settle``) powers the channel up in settle mode,
rst high until 100 us after a 10 us supply ramp, and applies 50 kHz bursts at
the bath from 0.5 ms to 1 s after it. The table gives the first burst from
which the output stays within 10 mV of rest.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Process at 27 C and 3.3 V
     - tt
     - ss, passives wcs
     - ff, passives bcs
   * - Output within 10 mV of rest, first burst
     - 150 ms
     - 100 ms
     - 150 ms
   * - Largest excursion at a burst
     - -85 mV at 10 ms
     - -70 mV at 10 ms
     - -99 mV at 10 ms

The bursts come every 50 to 100 ms in that range, so the figures are upper
bounds; the powerup bench's continuous output gives 113 ms at tt. Without
settle mode (rst low) the output took 2.1 s at tt and ss, and at ff with the
passives at bcs that deck stopped 26 us into its ramp ("Timestep too small",
node vcm); in settle mode it runs through. The trim procedure waits 0.5 s.

The bias core itself settles within 0.55 us of the end of a 10 us or 1 ms
supply ramp at every corner, with a core current of at least 0.84 uA (startup
bench, CI).

The channel recovers from a step at the electrode. The overload bench steps the
bath by 10 mV or 1 V as a 200 us ramp, with the sampler held in track, at tt
(``make crossings``, recorded in "Corner crossings", section 2). The output
counts as back at rest once it stays within 10 mV of its value before the
step, which is 10 uV at the electrode. The table gives the result.

.. list-table::
   :header-rows: 1
   :widths: 14 26 30 30

   * - Step
     - Output, min to max
     - Output back within 10 mV
     - First stage back within 3 mV
   * - 10 mV
     - 1.566 to 3.274 V
     - 123 ms after the step
     - 9.3 ms
   * - 1 V
     - 1.332 to 3.275 V
     - 209 ms after the step
     - 10.8 ms

The last part of each recovery is stage 2's high-pass decay, with a time
constant of 43 ms. A diode clamp each way across the first stage's C2 recharges
C1 after a large step, which its pseudo-resistor elements alone took about
0.45 s to do. The buffer stays in control while stage 2 is at either rail.

A large tone near the upper corner moves the output's mean. With a 50 kHz tone
at the bath the output settles, within about 4 ms, 40.6 mV above its
operating point for 0.3 mV peak and 116 mV above it for 0.5 mV, the full-scale
input (tone_drift bench at tt, ``make datasheet``). The first stage's
pseudo-resistor stack rectifies the tone, since at 50 kHz its inner nodes
follow their wells' and gates' capacitance rather than dividing the swing
evenly, and the shift grows as the square of the amplitude (Design failures,
First stage, note 15). At 1 kHz the same stack carries 250 times less mean
current, and no row of the specification bounds the shift; a full-scale
50 kHz signal uses a quarter of the swing's headroom on that side.

8. Supply rejection
-------------------

The psrr bench (row psrr, at least 50 dB at every corner) gives the gain from
the source behind the electrode to the output over the gain from a unit
ripple on one pin to the output, at code 11 with the sampler held in track.
The bath is held at vdd/2 by a source of its own, as a reference electrode
holds it in the array; the trim pins and the sampler's gates are quiet. The
row reads the lower of the two supply figures. The vcm rejection, with the
ripple on the channel's vcm pin alone, is printed beside it and gates nothing.
The table gives the result of the CI run (section 5.1) on the drawn first
stage.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - PSRR at 1 kHz, dB
     - 63.9
     - 65.1
     - 62.9
   * - PSRR at 50 kHz, dB
     - 60.5
     - 59.9
     - 60.1
   * - vdd to out at 1 kHz, dB
     - -3.9
     - -5.1
     - -2.9
   * - vcm rejection at 1 kHz and 50 kHz, dB
     - -0.20 and -0.19
     - -0.18 and -0.17
     - -0.22 and -0.21

1 mV of ripple on vdd is about 1 uV at the input, a fifth of the channel's
noise. The first stage sets the figure. Its input pair sits in an n-well on
its own source, the tail, so the pair's gate-to-well capacitance (about
0.5 pF against C2 = 0.1 pF) and the wiring over the well ride with the
pair. On vdd, as the channel was first drawn, they coupled the supply into the
summing node, which the loop turns into output through C2: 25.3 to 26.8 dB.
A copy of that extraction with the pair's bodies on a quiet node gave 45 dB,
because 51 fF of the coupling is the gate poly and metal over the well, which
the extraction lists as wiring from inn to vdd rather than as part of the
devices; with the well on the tail it becomes 64 fF from inn to the tail.

With the well on the tail, whatever moves the tail reaches inn. The tail's
mirror gates sit on tg, filtered from the ib diode by MFR, a 0.4/40 PMOS
biased by the replica diode MFD at 1/1000 of its density (about 2 GOhm at
tt), and held to vdd by CF, 2 x 1.08 pF. The filter keeps the bias cell's
flicker off the tail (about 40 Hz), and above its corner tg follows a ripple
on vdd by 0.99, so the tail current holds. What remains at 1 kHz, about
0.05 V/V at the first stage's output at tt, is tg's remaining 1 % (its
20 fF of wiring to the substrate) and a few femtofarads of wiring from inn
to bias nets that follow vdd; at 50 kHz stage 2's own supply coupling adds
to it (diagnostic runs on copies of the tt deck).

The vcm rejection is about 0 dB by nature: vcm is the channel's reference,
the input pair's second gate, so a ripple on it against a quiet bath is an
input signal and is amplified like one. The array must keep vcm as quiet as
the signal it records, or take it from the bath's own reference.

The tail filter's corner has a cost at power-up. tg starts at vdd with CF
and comes down through MFR; it is 162 mV above its rest 100 us after a 10 us
supply ramp, 53 mV after 1 ms and 14 mV after 5 ms (a transient of the
startup bench's deck at tt with the filter), so the first stage starts at a
few percent of its tail current and comes up over several milliseconds. Its
output's rest does not move with the tail current (0.1 uV of offset change
from 100 % to 20 % of the current at tt), but under mismatch it would. So the
settle mode closes MTS, a 0.6/0.4 PMOS from tg to ib gated by the complement
of rst, which holds the filter's two ends together while rst is high; it also
gives tg a DC path for the settled operating point (Design failures,
Channel, note 21).

9. Trim procedure
-----------------

Trim sets the upper corner once per part, at 27 C and 3.3 V, and the code is
then held on t4..t0. The procedure is product code in trim/, run as
``python3 -m trim``. It drives a tester through a small interface (the tester's
conditions, the trim pins, a wait, and the gain at a list of frequencies) or
replays the sweeps that a tester recorded, one file a code (the format is given
in trim/tester.py). It writes one record a part, PART.json, with the part, the
chosen code, the trimmed corner, the corner at code 11, the conditions and
every sweep measured. A failed search writes no record and exits with status
1; a record is never overwritten. ``make trim PART=FOLDER`` trims one part from
its recorded sweeps.

The steps are as follows.

1. Power the part at 3.3 V and 27 C, with vcm and the trim pins at code 11
   and rst high from the start of the supply ramp until 100 us after it; then
   set rst low and wait 0.5 s. The channel's output comes within 10 mV of rest
   100 to 150 ms after a 10 us ramp at tt, ss and ff at 27 C and 3.3 V
   (section 7), so the wait holds more than three times the slowest.
2. For each code that the search asks for, set t4..t0, wait 0.1 ms and sweep.
   After a step from code 11 to code 2 or 25, stage 2's bias current is within
   0.1 % of its final value in 3.2 us and the 50 kHz gain within 0.1 dB in its
   first 20 us period (``make settle``, settle_code bench at tt). The output
   steps by about 80 mV for a few microseconds, is back within 10 mV of rest
   within 7 us, and within 1 mV after 63 ms (to code 25) and 138 ms (to code 2)
   with stage 2's high-pass (``make settle``, the same bench with no tone).
   That offset does not affect the gain.
3. Each sweep drives 0.3 mV peak at the bath, at 1 kHz and then at the 18
   points 10^(k/20) Hz for k = 86 to 104 without k = 100 (19.95 to 158.5 kHz,
   leaving out 100 kHz, the column ADC's Nyquist frequency). The tester settles
   8 ms and integrates 10 ms at 1 kHz, and settles 0.1 ms and integrates 5 ms at
   each other point, so a sweep takes about 110 ms. The 5 ms window holds the
   output's noise of about 6 mVrms to 0.3 % of the corner, one sigma.
4. The corner is the -3 dB point against the 1 kHz gain, interpolated in log
   frequency. The search checks the trim direction at codes 0 and 31, bisects
   at code 15, then interpolates on the DAC current and takes the code nearest
   50 kHz. Code 11 is measured too where the search passed it by, and the part
   is left at the chosen code.
5. Trim fails, and writes no record, where a sweep is missing, lacks points, is
   out of order or holds a value that is not a finite number; where it was taken
   away from 27 +- 1 C or 3.3 +- 0.01 V; where its 1 kHz gain lies outside 59.5
   to 60.5 dB (a channel that is not up or not settled); where the corner does
   not rise with the code or is not monotonic, or lies below the sweep's first
   point above 1 kHz; where 50 kHz lies outside the range of codes 0 to 31;
   and where the trimmed corner lies outside 45 to 55 kHz.

A part takes 5 or 6 sweeps, 0.55 to 0.66 s after the 0.5 s wait, so about
1.2 s on the tester. On the transistors the trim bench, which is the procedure run on
a simulated tester (trim/bench.py), chose code 12 at tt, 26 at ss_cold and 2
at ff_hot, measuring codes 31, 0, 15, 11 and 12 at tt (CI run of section 5).

The procedure's tests (tests/test_trim.py, tests/test_trim_procedure.py) feed
known responses and recorded sweeps, written by tests/cases/trim/write.py, and
must pick the right code. They catch a corner off by a factor of 2, a trim
that runs the wrong way, and a missing, truncated, unsorted, NaN or flat
sweep, each of which fails with its own message and no record. One case
replays the trim bench's own sweeps at tt.

10. Verilog-A model
-------------------

model/channel.va is a behavioural model of the channel for OpenVAF, with the
channel's own pins (vdd vss in vcm out rst t4 t3 t2 t1 t0). It is continuous-time
only: each filter is a ddt() on an internal node, and the trim pins are read
through a smooth threshold. Signal voltages are taken against vcm, and the
model follows these equations.

- Input: a capacitance cin from in to vcm, and the input-referred noise
  vn_white^2 + vn_flicker/f in series with the input.
- Supply: ksup times vdd added to the input. The supply reaches the output
  through the first stage's summing node, where the signal's charge arrives
  too, so it shares the signal's band shape; its dc part is removed by the
  first stage's high-pass, as in the circuit.
- First stage: -g1 s/(s + wl1) (1 + s/wz1)/(1 + s/wp1) 1/(1 + s/w1), a
  high-pass at fl1, a gain shelf (pole shelf_pole, zero shelf_zero) and the
  closed-loop pole f1.
- Stage 2: -g2 s/(s + wl2) (1 + s/wz2)/(1 + s/w2), with its closed-loop pole
  w2 = 2 pi f2 ((n0 + code)/(n0 + 11))^alpha, the upper corner as a power of
  the trim current of n0 + code DAC units.
- Buffer: 1/(1 + s/wb).
- Output: held between swing_low and vdd - swing_high by a soft limiter with a
  10 mV knee. The supply draws idd.
- Settle mode: while rst is high (a smooth threshold at vdd/2) each high-pass
  state follows its input with a 16 ns time constant (a 10 MHz corner) and the
  shelf is cleared, so the output sits at vcm; once rst is low the states
  hold their values and the channel is in band at once. The circuit's step at
  the release (4 to 6 mV, section 7) and its power-up drift are not
  modelled.

The model bench (``model`` in signoff/channel.toml, run in CI at every corner)
fits the parameters from block runs at the point's corner, and never from the
channel figure that it compares. The block runs wire the four blocks as the
channel does, with the electrode at the input and the sampler on the output,
and probe each block's own transfer:

- .op and .ac at codes 0, 11 and 31. The first stage's in to o1 gives g1,
  fl1, the shelf and f1 (fitted from 10 Hz to 200 kHz, four times the upper
  corner). Stage 2's o1 to o2 gives g2, f2 and fz2 (fitted from 100 Hz to
  200 kHz) and fl2 (its -3 dB point). The buffer's o2 to out gives fb, and the
  input current gives cin. The DAC current into stage 2 at the three codes
  gives n0, and stage 2's pole against that current gives alpha.
- .noise of the first stage at code 11, with a noiseless copy of the
  electrode, gives vn_white and vn_flicker (fitted from 100 Hz to 50 kHz).
- The buffer, driven from a source and swept from vdd/2 to each rail on the
  sampling load, gives the swing.
- A second .ac of the blocks at code 11, with the unit source on vdd in
  place of the bath's, gives ksup: vdd to out over in to out at 1 kHz, a real
  number with its sign (the fit refuses a ratio more than 20 degrees off the
  real axis).

The compiled model then runs in the same surroundings, and its upper corner is
compared with the transistor channel's own .ac at codes 4, 11 and 25, which no
fit reads; its gain from vdd to out is compared with the transistor channel's
(the psrr bench's second run) at 1 kHz and 50 kHz. The table gives the fitted parameters and the comparison at each
corner. The parameter rows come from ``make records`` on the channel before
its settle switches, supply rejection fix and lower-corner centring (not run
again since); the rows from vn_white and idd down, the upper corners, the
errors and the supply rows come from the CI run of section 5.1.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - g1, first stage's midband gain
     - 99.62
     - 99.78
     - 99.26
   * - fl1, Hz
     - 102.8
     - 95.8
     - 111.3
   * - shelf_pole, shelf_zero, kHz
     - 30.0, 32.9
     - 25.9, 28.5
     - 26.6, 28.5
   * - f1, kHz
     - 608
     - 524
     - 635
   * - g2, stage 2's midband gain
     - 9.995
     - 9.994
     - 9.995
   * - fl2, Hz
     - 2.88
     - 2.61
     - 3.16
   * - f2 at code 11, kHz
     - 57.87
     - 47.62
     - 69.47
   * - alpha; n0
     - 0.517; 14.03
     - 0.501; 14.03
     - 0.523; 14.03
   * - fz2, MHz
     - 4.4
     - 1.6
     - 9.0
   * - fb, MHz
     - 2.85
     - 1.94
     - 6.06
   * - cin, pF
     - 10.33
     - 11.32
     - 9.32
   * - vn_white, nV/sqrt(Hz); sqrt(vn_flicker), nV at 1 Hz
     - 14.7; 1433
     - 14.9; 1374
     - 14.7; 1534
   * - idd, uA
     - 40.0
     - 32.7
     - 51.9
   * - Upper corner at codes 4, 11, 25, transistors, kHz
     - 42.37, 49.51, 60.33
     - 35.15, 40.99, 49.69
     - 51.26, 59.95, 73.17
   * - The same, model, kHz
     - 42.41, 49.47, 61.01
     - 35.24, 40.84, 49.95
     - 51.42, 60.31, 74.87
   * - fh_error_pct, worst of the three codes (row model_agreement, at most 5 %)
     - 1.14
     - 0.52
     - 2.33
   * - Noise, 100 Hz to 50 kHz, model and transistors, uVrms
     - 4.98, 5.13
     - 4.77, 4.89
     - 5.30, 5.49
   * - vdd to out at 1 kHz and 50 kHz, transistors, dB
     - -3.9, -3.5
     - -5.1, -3.8
     - -2.9, -2.4
   * - The same, model, dB
     - -4.0, -7.0
     - -5.1, -9.0
     - -3.0, -5.3

Over all 32 codes the model's upper corner ("Channel model records") lies
within -0.2 to +1.7 % of the transistors' (section 5.4) at tt, -0.6 to +1.2 %
at ss_cold and -0.1 to +2.9 % at ff_hot, the largest at code 31, where the
power law in the DAC current is least exact. The model's corner at code 0 lies
below 50 kHz and at code 31 above it at every corner, which the project's rows
trim_reach_low and trim_reach_high check in CI: the trim's range holds its
target.

The longer records go through the model, outside CI: ``make records`` writes
"Channel model records", with the upper corner at every code at each corner,
the input-referred noise spectrum from 1 Hz to 1 MHz, and THD against input
amplitude up to clipping. The plot gives the first of them.

.. image:: model_fh_code.png
   :alt: Model's upper corner against trim code at tt, ss_cold and ff_hot

In those records the model clips from about 1.6 mV peak at the electrode at
tt (1.5 mV at ss_cold, 1.8 mV at ff_hot), where a run of the thd bench's deck
on the transistors at tt, with its amplitude edited to 1.5 and 2 mV and run
once outside any target, gave 0.13 % and 7.9 %. The model
has no weak nonlinearity below its limiter, so its THD below clipping is no
prediction; the transistors' THD at 0.5 mV is the thd bench's (section 5.2).
Its noise spectrum below 100 Hz and above 50 kHz is the fitted white and 1/f
terms extrapolated. Stage 2's gain rises up to 0.8 dB above its midband value
around 10 Hz, below the first stage's corner, which the model's first-order
high-pass leaves out. The model has no power-up or overload behaviour beyond
its settle mode.

The supply term and the settle pin came with the settle mode. Before the
supply rejection fix, the model bench on the schematic first stage (``signoff
sim signoff/channel.toml model --corner tt,ff_hot``) gave the figures below,
with fh_error_pct 0.85 and 1.47 % (the row model_agreement). On the final
channel (CI run) ksup is 0.00071, 0.00055 and 0.00063 at tt, ss_cold and
ff_hot, and the model matches the transistors' vdd to out within 0.04 dB at
1 kHz but not at 50 kHz, where it lies 2.9 to 5.3 dB low (supply_error_db),
since the remaining path (section 8) is not a flat coupling at the input; no
row reads it.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - tt
     - ff_hot
   * - ksup, V/V
     - 0.0506
     - 0.0558
   * - vdd to out at 1 kHz, transistors and model, dB
     - 34.00, 34.01
     - 34.81, 34.81
   * - vdd to out at 50 kHz, transistors and model, dB
     - 31.20, 31.20
     - 32.74, 32.73

In a transient with 0.3 mV at 1 kHz at the bath and rst high for the first
millisecond, the model's output stayed within 20 pV of vcm while rst was high
and swung 0.27 to 0.32 V in the first period after the release (0.29 to
0.30 V from the third), the first period shifted by the high-pass's own
response to a tone that starts at the release.

A planted circuit fault moves the model's figures: tests/faults/miller_doubled.patch
draws stage 2's Miller capacitor at twice its area. Stage 2's pole at code 11
then falls from 57.9 to 29.0 kHz in the model bench at tt, the model's corner
at code 31 falls to 35.3 kHz, and the row trim_reach_high fails. CI applies
the patch to a copy and requires that failure.

11. Layout
----------

The first stage's amplifier cell, lna_core, is drawn by a KLayout script that
places the kit's PCells one at a time and wires them in Metal2 straps, Metal3
tracks and Metal4 trunks. It is 520 by 167 um, 86,747 um2, with 2,482 fF of
extracted wiring capacitance (lna_core.area_um2 and wiring_fF of the CI run),
1.7 fF of it between fb and inn across C2 (``signoff run signoff/lna.toml -j
2`` before MTS was added). It passes DRC and LVS in that run, and
every channel figure in this datasheet simulates its extraction. Its out and fb
are separate ports, so that the loop bench can break the loop on the
extraction. The lna level joins them.

.. image:: lna_core_layout.png
   :alt: Layout of lna_core

The matching is arranged as the table below gives.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Devices
     - Arrangement
   * - C1 (100 units), C2 (1 unit), 100 fF cap_cmim
     - 13 x 12 array, an 11 x 10 core in a ring of 46 dummies. C2 sits in
       the middle column with the core's 9 dummies, so that C1's centroid is
       the array's centre. Top plates on in and fb, bottom plates on inn.
   * - Input pair M1, M2 (4 x 100/1 each)
     - one row D A B B A A B B A D in its own n-well on the tail, dummies on
       the tail
   * - Loads and mirror outputs M3 to M6
     - D M5 M3 M4 M6 D, cascode and mirror pairs side by side
   * - Tail (12 units) and the ib diode
     - six units, the diode, six units; the filter's MFD, MFR and its
       settle switch MTS beside them in an n-well on ib, its CF beside the
       input pair, and a Metal1
       plate on vdd under the tail's channel, so that tg's track runs over
       vdd
   * - Pseudo-resistor elements
     - one column each, MA and MB in line with m between them, each MN a
       unit of the shared MNY and each MS of MPX (whose fingers are 0.38
       um to MS's 0.4), drawn the same way round
   * - Overload clamp MCA, MCB (0.6/2 each)
     - side by side in one ring at the end of the NMOS row, next to the fb and
       inn trunks; inn ends strapped up into the input pair's channel, fb
       ends down, so that the NMOS row's channel carries no inn
   * - Settle switch MRS, its dummy MRD, the inverter MRP, MRN
     - left of the clamp, inn ends up as the clamp's: the inverter first,
       then MRD and MRS, so that rst's and rstb's tracks cross no inn strap;
       their wiring to inn is 0.13 and 0.15 fF, kept alike since the two
       inject opposite charges at release
   * - Every group
     - its own guard ring, and a substrate ring round the transistors

12. Logic
---------

The channel contains no logic. The trim word t4..t0 is a set of static pins,
held by the tile after trim, and the channel has no clock of its own. It
therefore has no logic bench, no digital flow and no planted logic fault.

13. Not covered
---------------

The following are not covered by this datasheet or by its runs.

- Stage 2, the bias cell and the buffer are not drawn. Their figures are from
  schematics with estimated wire loads, and the channel has no total area.
- Extraction is capacitance only.
- Noise is from .noise with the sampler in track. The sampler's kT/C noise
  and any noise folded by sampling are not included.
- Mismatch was run on the ac bench only, at tt and ff_hot, and one ff_hot
  sample of 100 found no operating point. No mismatch run was made at the
  crossings.
- Supply rejection is a project row, not one of the specification's, and is
  simulated at code 11 only, with the bath and the trim pins quiet.
- The signal path's power-up has no row in the specification. It was run at
  tt and ss at 27 C and 3.3 V; the run at ff stops early (section 7).
- The model has no weak nonlinearity, power-up or overload behaviour
  (section 10).
- Only the one electrode model of section 4 was simulated.
- The stimulation buffer and the 4 by 4 tile with its multiplexer are later
  work.
