.. --------------------------------------------------------------------------
.. failures.rst: design failures met on the way, with cause and fix
.. --------------------------------------------------------------------------

Design failures
===============

Each note gives what was seen, its cause, the fix, and the run that shows it.

First stage
-----------

1. **Operating point needed an aid.** gmin and source stepping failed and the
   transient fallback left the output near 0.2 V with the replica chain off;
   the first cut converged only with an ideal inductor across the stack, which
   the benches may not hold. Cause: the kit's cap_cmim has a small series
   resistor on its top plate and so an internal node; with C1 and C2's top
   plates on inn, 101 such nodes each drew gmin times 1.5 V from inn during
   gmin stepping, more than the pseudo-resistor stack can carry at the low
   gmin steps. Fix: C1 and C2 turned over (top plates on in and fb), and the
   pseudo-resistor elements rebuilt with nA follower chains as in stage 2. The
   ac bench now converges at tt, ss_cold and ff_hot with no transient fallback.
2. **Back-to-back clamp diodes across each element** made tt converge but not
   ss_cold, and their untracked leakage raised the lower corner at ff_hot by
   17 %. Dropped in favour of note 1.
3. **pA mirrors mismatched by 27-108 %** when their ratios came from unequal
   W/L; and a pA NMOS diode at W/L = 1 was not saturated at ff_hot (Vgs
   42 mV, 33 % error). Fix: unit devices with ratios set by series stacks and
   fingers, 2/40 diodes. Both were later replaced by the nA chains of note 1.
4. **Cascode bias in triode.** The first vbn (0.93 V) left M6 at 0.15 V and vbp
   left M8 in triode. Fix: stacked diodes, 1.67 V for vbn and 1.7 V below vdd
   for vbp.
5. **THD 0.11 % with 4 elements** (HD2). Six elements gave 0.075 %, and the
   nA elements 0.016 % (lna alone, 50 mV peak out).
6. **Bias-cell flicker noise at the output**: 7.37 uVrms at tt, half of it from
   the bias cell's MN1 and MO1. It did not come through the replica chain: the
   tail's common-mode voltage coupled into the high-impedance inn through the
   input pair's gate-to-body capacitance while the other gate is held at vcm.
   Fix: the input pair's n-well on vdd rather than on the tail. The channel's
   input-referred noise is 5.83 uVrms at tt (noise bench).

7. **Lower corner spread 40 % under mismatch.** 16 samples at tt spread fl
   from 51 to 191 Hz (sigma 38.6 Hz). Cause: MF carries the difference of MS's
   2 x I1 and MN's I1, so the element conductance goes as
   I1^(1+2n) / I_MS^(2n) and an error of I1 counts about 3.6 times. Runs with
   mismatch on one device group at a time (the others at mm_ok=0, 16 seeds)
   gave 23 % from the shared nref diode MNY (2/4, weak inversion), 14 % from
   each element's MN (1/4), 6 % from MPX, 5 % from MF against MD1, 6 % from
   the bias cell's ib_lna, and 1 % or less from MA, MB, MR, MS and the amplifier.
   Fix: MNY 4 x 1/40 at 40 nA, MN 1/40, MPX 2 x 0.4/20; MA and MB 0.4/25 to
   put fl back on 100 Hz at tt (q now sits on m). Sigma/mean is now about
   10 % at tt and 8 % at ff_hot (`make mismatch`).
8. **Pseudo-resistor element rings once kicked.** With the schematic's n-well
   loads on q and p removed for drawing, one element alone (ideal bias, 0 to
   1.2 V across it, a 10 mV kick) rang at about 250 kHz with 0.4 V at m at tt,
   ss_cold and ff_hot; in the channel the first stage's stack rang the same way
   after an input step. Cause: the m, p, q, g follower and replica loop has no
   dominant pole without those loads. Fix: 20 fF cap_cmim from g to vss in
   each element; a kicked element then settles at every corner.
9. **A 1 V electrode step held the first stage at the bottom rail for about
   0.45 s** (Channel, note 8). At a rail the elements across C2 carry about
   19 pA, which recharged C1's 10 pF at 1.9 V/s. Fix: two diode-connected
   sg13_hv_nmos of 0.6/2 across C2, MCA from inn onto fb and MCB from fb onto
   inn. With a source near vcm their threshold is about 1 V, while in use
   fb - inn stays within about 50 mV, so they are off; after a large step one
   of them recharges C1 on the stage's output current. Unlike the diodes of
   note 2 they do not leak into the lower corner: 109.9 Hz at ff_hot against
   111.8 Hz before them (ac bench, clean-clone CI run). The first stage is
   now back within 3 mV of rest 10.8 ms after a 1 V step, and the channel's
   output within 10 mV of rest after 209 ms (overload bench at tt, Corner
   crossings, section 2). The clamp's first drawing ran its fb and inn tracks
   side by side for 150 um, which added 17 fF to C2 and cost 1.2 dB of gain
   (First stage layout, note 5).

10. **Supply rejection 26 dB.** The psrr bench (``make datasheet``) gives 25.3
    to 26.8 dB at 1 kHz and 50 kHz over the three corners: 1 mV on vdd is
    about 50 uV at the input. Cause: the input pair's n-well sits on vdd (note
    6), and its gate-to-well capacitance (about 0.5 pF, as the coupling
    implies) couples the supply into the summing node, which the loop turns
    into an output through C2. With the well moved to a quiet source in a copy
    of the extracted netlist, the bench gave 45 dB at tt. Fix: none in this
    release, since the well on the tail brought the bias cell's noise back
    (note 6); a filtered supply for the well is the candidate. No row of the
    specification bounds supply rejection, and the datasheet states it.
    Later fixed by notes 11 and 12.
11. **Supply rejection 45 dB with a quiet well: a second path.** A copy of the
    extraction with the pair's bodies on a quiet node still coupled 0.55 V/V
    of vdd into the first stage's output (1 kHz, tt). Cause: 51 fF of the
    extraction's inn to vdd is the pair's gate poly and the metal over its
    n-well, which Magic lists as wiring to the well's net, not as part of the
    devices; dropping it in the copy gave 0.054 V/V. Fix: the well itself on
    the tail (the layout's group and its dummies), so that all of it rides
    with the pair (64 fF of inn to tail, 0.4 fF of inn to vdd). The tail then
    carries whatever moves it into inn, so the tail's mirror gates sit on tg,
    filtered from the ib diode by MFR (0.4/40 PMOS at MFD's Vsg, 1/1000 of
    MFD's density, about 2 GOhm) and held to vdd by CF (2 x 1.08 pF). With
    note 12, psrr 59.95 dB worst (50 kHz, ss_cold) and noise 4.91 to
    5.51 uVrms, against 5.74 to 6.95 uVrms with the well on the tail
    unfiltered (noise bench on a copy of the extraction) and 5.18 to
    5.98 uVrms before (``signoff sim
    signoff/channel.toml psrr noise --corner tt,ss_cold,ff_hot --samples 0
    -j 2``). The filter's corner costs milliseconds at power-up (datasheet,
    section 8).
12. **Tail current moved with vdd through tg.** With the filter first drawn,
    psrr was 58.7 dB worst (ff_hot, 50 kHz): tg followed vdd by 0.989, so the
    tail current and the tail voltage moved by 3.6 mV/V, which the well on the
    tail passes into inn. A copy with tg held to vdd exactly gave 0.0022 V/V
    at the first stage's output against 0.050. Cause: 24 fF of tg's wiring to
    the substrate against CF's 2.2 pF. Fix: a Metal1 plate on vdd under the
    tail's channel (tg to vss 20.4 fF) and vss beside inn in the nmos row's
    channel (First stage layout, note 6): 59.95 to 60.69 dB (``signoff sim
    signoff/channel.toml psrr --corner tt,ss_cold,ff_hot --samples 0 -j 2``).
    Most of tg's substrate capacitance is elsewhere than the track and was
    not traced; a larger CF or a degenerated tail are the next steps if more
    rejection is needed.
13. **Shelf of 0.56 dB at 50 kHz traced** (Model, note 2). In copies of the ac
    bench's tt deck (``signoff sim signoff/channel.toml ac --corner tt``),
    measured from in to the first stage's output: the extraction as drawn
    loses 0.565 dB at 50 kHz and 1.07 dB at 200 kHz; with the stack replaced
    by an ideal 15.6 GOhm, 0.41 dB; with the amplifier replaced by an ideal
    one, +0.04 dB, so the shelf is the first stage's finite loop gain; with
    stage 2 replaced by its 0.487 pF C3 to ground, 0.19 dB. The loop gain at
    50 kHz is only 16.6 dB at -71 deg (loop_lna bench's tt deck), and its
    phase is above -90 deg because stage 2's summing node, a virtual ground
    only while stage 2's own loop gain is large, looks like a resistor of
    about 1/(C4 x 2 pi x its unity-gain frequency) near the upper corner: C3
    in series with it puts a zero in the first stage's load. The error
    1/(1 + T) then has a real part of about 5 % at 50 kHz. The extraction
    deepens it by loading the first stage's output with the stack's wiring.
    No fix: the model carries the shelf and the trim takes it out.
14. **Lower corner's mean + 3 sigma over 200 Hz cold with bcs passives.** The
    element current follows the rppd bias, so fl is highest cold with the
    passives at bcs, a pairing no sign-off corner makes: 153.5 Hz nominal at
    ss, 3.0 V, 0 C, bcs, and 30 mismatch samples there (seed 7) gave a mean of
    146.3 Hz, sigma 18.8 Hz and mean + 3 sigma 202.8 Hz (``signoff sim
    benches/crossings.toml ac --corner ss_cold_bcs --samples 30 --seed 7``).
    Fix: MPX 2 x 0.38/20 in place of 2 x 0.4/20, I1 5 % lower, which moves
    fl about 17 % down everywhere: the same draw gave a mean of 122.5 Hz,
    sigma 16.4 Hz and mean + 3 sigma 171.7 Hz there, and 80.6, 10.8 and 112.9
    Hz at tt (96.9, 12.6 and 134.6 Hz before); the nominal lower corner is
    84.2 Hz at tt, 79.6 Hz at ss_cold and 89.1 Hz at ff_hot, inside the
    70 to 140 Hz band. The runs used the drawn first stage with MPX changed
    in a scratch copy of its layout script.
15. **The output's mean moves under a 50 kHz tone.** With a 0.3 mV peak,
    50 kHz tone at the bath the output's mean settles 40.6 mV above its
    operating point within about 4 ms, and with 0.5 mV, the full-scale
    input, 116 mV above it, a quarter of the swing's headroom on that side
    (``signoff sim benches/datasheet.toml tone_drift --corner tt --at
    amp=0.3m,0.5m``, extracted first stage). The first stage's output o1
    moves by -4.2 and -11.6 mV, ten times less than the output and of the
    other sign, while stage 2's summing node moves by 0.06 and 0.21 mV: the
    first stage's stack rectifies the tone, stage 2's does not, and the shift
    goes as the square of the amplitude. The stack alone between a 30 mV
    peak source and a node held at vcm (benches/stack_tone.sp, run by hand)
    carries a mean current of 97 fA at 50 kHz and 0.4 fA at 1 kHz into its
    18 GOhm, which is the 1.7 mV that the schematic's o1 moves. At 1 kHz the
    elements divide the swing evenly (50, 30 and 10 mV peak to peak at r1,
    r3 and r5); at 50 kHz the inner nodes follow their wells' and gates'
    capacitance instead (41, 39 and 28 mV), so the element next to inn takes
    three times its share and its symmetric conduction is no longer linear.
    The extraction's wiring capacitance on those nodes makes it 2.6 times
    worse than the schematic. No fix in this landing: no row bounds it, and
    a capacitor across each element that divides the swing evenly at high
    frequency is the candidate.

Channel
-------

1. **Untrimmed upper corner 45.6 kHz at tt** although stage 2 alone gave
   51.7 kHz with the real bias: in the channel the buffer's input and the
   other poles pull the corner down. Fix: stage 2's Cc from 1.35 to 1.23 pF,
   which puts the channel at 49.96 kHz at tt, code 11 (ac bench).
2. **Trim out of reach at ss_cold.** Before the fix of note 1, codes 0 to 31
   spanned only 27.6 to 47.8 kHz at ss, 27 C, 3.3 V, so the search stopped
   with "outside the trim range". After it, code 26 gives 50.09 kHz there.
3. **Operating point fell back to a transient one** (and then to NaN or a
   dead channel) at ss, 27 C, code 31, in 2 of 50 mismatch samples at tt, and
   at ss, 0 C, code 26. The pseudo-resistor inputs of both stages have no
   other DC path. Fix: mid-supply .nodeset guesses on the two inputs in the
   fixture (guesses on the outputs too made ss_cold fail), and the trim bench
   retries a point with guesses 10 mV above and below. The fixture's guesses
   became the whole channel's operating point at tt later (Stage 2, note 7).
4. **Upper corner after trim 44.88 kHz at ss_cold, 70 C, 3.0 V** (limit 45).
   After trim at 27 C and 3.3 V the corner moved by -6 % to 70 C, +5 % to
   0 C and about +-4 % over the supply range, and the trim step adds up to
   2 %. The corner followed stage 2's pair gm exactly, and gm times R of the
   bias core fell 7 % from 0 to 70 C: at W/L = 1/2 and Vov of about 0.19 V the
   core and the pair sat near moderate inversion, where the constant-gm law
   does not hold, and the core's NMOS current moved 3 % from 3.0 to 3.6 V.
   Fix: core unit, mirrors and stage 2's pair at L = 4 um (unit 1/4, Vov
   about 0.27 V, pair 0.5/4), R1 lengthened to 133 kohm for the same 1 uA,
   and Cc reduced to 0.82 pF for the lower pair gm. At the extremes of supply
   and temperature the trimmed corner now spans 46.5 to 52.7 kHz (trim bench,
   12 points at 3.0/3.6 V and 0/70 C at each process corner).
5. **Untrimmed upper corner off 50 kHz after the DAC's rebuild and the
   drawing.** With the unit-device DAC, code 11 put the corner at 51.2 kHz at
   tt on the schematics, so that the search chose code 10 there and code 1 at
   ff_hot, one code from the range's end. With the first stage extracted the
   corner fell to 47.8 kHz: the drawn first stage's response droops by 0.2 to
   0.3 dB more than the schematic's between 10 and 50 kHz (0.62 against
   0.42 dB at 50 kHz), which pulls the channel's -3 dB point down. Fix: stage
   2's Cc set on the extraction, 0.82 to 0.80 pF, which gives 49.88 kHz at
   code 11, tt (``signoff sim signoff/channel.toml ac --corner tt``, first
   stage extracted).
6. **Trim point lost to a transient operating point.** With the resized
   first stage drawn, the trim bench at ss, 0 C, 3.6 V found no operating point
   at code 26 from any of its three starting guesses: dynamic and true gmin
   stepping and source stepping all failed, and ngspice fell back to a
   transient operating point, which the bench refuses. Newton from that
   settled transient state converges. Fix: a last attempt in the trim bench
   takes the transient operating point only as .nodeset guesses, and the
   sweep must then converge without a fallback: 53.10 kHz after trim, code 26
   (``signoff sim signoff/channel.toml trim --corner ss_cold --at vdd=3.6
   --at temp=0``).
7. **Overload transient stopped.** A 10 mV step at the electrode stopped
   ngspice 16.8 us into its ramp ("Timestep too small ... node vcm"). Stage
   2's output had reached 2.3 V, and one of its stack nodes dipped from 1.67 to
   1.20 V, below every device that touches it, which no current in the circuit
   can do. Cause: the simulator's default tolerances. abstol (1 pA) is as large
   as the stack currents and chgtol (10 fC) is a thousand times the charge on
   a stack node of about 1 fF, so neither Newton nor the truncation check held
   those nodes. Fix: the overload bench runs with abstol 1e-14 and chgtol
   1e-16 (either alone still stops at 16 us); at 1e-15 and 1e-16 the waveforms
   agree within 1.2 mV. The run also showed note 8 of the first stage.
8. **A 10 mV step holds the output at the bottom rail for about a second.**
   With the run of note 7 going through, the first stage was back
   within 3 mV of rest 12 ms after the step, but stage 2 went to the top rail
   for 0.8 ms, then to the bottom rail, and stayed there past 100 ms; its input
   came back at 0.6 V/s (0.3 pA into 0.54 pF), about 1.1 s in all. Cause: at
   the top rail each stage 2 element near the output loses its follower (p
   stops at vdd, q falls 0.3 V below m), its gate falls about 1 V below m and
   the stack conducts nanoamperes, so stage 2's input is re-centred in 0.5 ms
   while the first stage is still displaced. When the first stage recovers,
   stage 2 is thrown to the bottom rail, where its elements stay in control
   and carry only their design current, I1/2133. A 1 V step puts the first
   stage's own output on the bottom rail in the same way, where its stack
   carries about I1/625. Run: overload bench at tt (benches/crossings.toml).
   Fix: stage 2's elements hold at the top rail (Stage 2, note 6), and a clamp
   across the first stage's C2 (First stage, note 9). The output is back
   within 10 mV of rest 123 ms after a 10 mV step and 209 ms after a 1 V step
   (overload bench at tt, Corner crossings, section 2).
9. **Benches over their CPU budget.** The plan allows 60 CPU minutes
   of benches at every corner, drawn block and faults included. A clean-clone
   ``bash .ci/run`` took 109.5 CPU minutes (6,570 s user time, 18.2 minutes on
   8 cores), 51 of them in the trim bench. Three attempts are recorded. First:
   THD with the sampler in track, the clocked function bench over its last
   signal period, power over 200 us and a trim search of 5 .ac runs rather
   than 9 to 11; on the schematics that came to about 64 CPU minutes, and the
   drawn first stage's extraction then raised each .ac run from about 9 to
   12 s. Second: each trim run started Newton from the operating point of
   code 11 (.nodeset from ngspice's wrnodev); it took 2.5 s where Newton
   converged, but codes 0, 12, 13 and 28 still fell back to gmin stepping
   and a point at tt took 84 s against 65 s, so it was dropped. Third: the
   operating point's options (gminsteps 0, 1 and 10, itl1 500, source
   stepping first) gave no gain or lost the operating point. Cause: about
   70 % of every .ac run is the operating point's dynamic gmin stepping,
   which the femtosiemens pseudo-resistor nodes need, and the trim row
   alone is 27 points of 7 runs. The guesses at the three sign-off corners
   (note 11), made for the operating points' sake, took the gmin stepping out
   of the ac, noise and loop runs: the next clean-clone CI run took 87.5 CPU
   minutes (5,249 s user time, 14.0 minutes on 8 cores), 49 of them in the
   trim bench, whose search runs at the ss and ff process corners at 3.3 V,
   where the guesses are tt's, and 18 in the function bench. Fix: the trim
   bench's runs at 27 C and 3.3 V, the same for every point of a process
   corner, are made once and shared between its 9 points; the trim bench
   alone then took 19.2 CPU minutes with the same figures, and the next
   clean-clone CI run 58.2 CPU minutes in all (3,489 s user time, 12.4
   minutes on 8 cores), tools and tests included (README, CPU time).
10. **Operating points lost at ff_hot.** A clean-clone CI run of the commit
    that made stage 2's elements hold at the top rail failed at ff_hot: thd
    and function found no operating point at reltol 1e-4, and the trim point
    ff, 70 C, 3.3 V failed at code 2 with every stepping method and the
    transient fallback. Cause: the starting guesses are the channel's
    operating point at tt, and at ff_hot the buffer's class-AB nodes sit up to
    0.25 V and the first stage's cascode bias 0.4 to 0.5 V from them; with
    only the buffer's nodes set to their ff_hot values Newton converged.
    Fix: thd and function run at ngspice's default reltol with abstol 1e-14
    and chgtol 1e-16, as the overload bench does (the function bench's gain
    within 0.003 dB of its reltol 1e-4 figure at each sign-off corner),
    and a trim point away from the trim conditions starts from its own
    code's operating point at 27 C and 3.3 V, at its own process corner. The
    next clean-clone CI run then failed at ff, 70 C, 3.6 V, code 2, from that
    operating point moved to 3.6 V. A point that differs in both temperature
    and supply now steps through its own temperature at 3.3 V first: on that
    run's netlists the point converged, 48.78 kHz at code 2 (trim bench run
    by hand at ff, 70 C, 3.6 V).
11. **Operating points lost or latched as the guesses changed.** After the
    first stage's clamp was drawn, every bench stopped with ".nodeset syntax
    error": 176 of the 310 guesses were the inner plate nodes of capacitors,
    which the extraction names after device numbers, and the two new devices
    renumbered them. With the plate nodes left out, the ac bench at ss_cold
    converged through the transient fallback to a latched channel (-53 dB,
    stage 2's output at the bottom rail), and 16 of 100 mismatch samples at
    ff_hot found no operating point. With the plate nodes kept, ss_cold
    converged and the nominal ff_hot was lost; on the commit before the clamp,
    5 of 12 mismatch samples at ff_hot were lost as well (``signoff sim
    signoff/channel.toml ac --corner ff_hot --samples 12 --seed 1``), which no
    run had shown since stage 2's elements were turned over. Cause: one set of
    guesses at tt lies far from the operating points at ss_cold and ff_hot,
    and which runs converged from it changed with each small edit. Fix: the
    guesses are the channel's operating points at tt, ss_cold and ff_hot,
    each node linear in vdd between their supplies (3.0, 3.3 and 3.6 V), with
    the plate nodes kept; ``make guesses`` drops the old file's plate nodes
    before its runs, and refuses an operating point with a stage output more
    than 0.1 V from vdd/2. The ac bench then converged by Newton alone, with no
    gmin stepping, at the three corners and in all 12 of those ff_hot samples.

12. **Two seconds at the bottom rail after power-up.** After a 10 us supply
    ramp at 27 C and 3.3 V, stage 2's output sits at the bottom rail for 1.6
    to 1.8 s, and the channel's output is within 10 mV of rest only after
    2.1 s, at tt and at ss with the passives at wcs (``make settle``,
    settle_power bench). The startup bench watches the bias core for 300 us
    and never showed it. Cause: the supply ramp leaves stage 2's input node
    1.1 to 1.5 V above vcm, and its pseudo-resistor stack discharges it at
    about 0.4 pA, the stack's current at a large voltage. Fix: none in this
    release. The trim procedure waits 3 s after power-up, and the datasheet
    states the wait; a reset of stage 2's input node during start-up is the
    candidate fix. At ff with the passives at bcs the same deck stops 26 us
    after the start of its 10 us supply ramp ("Timestep too small", node vcm).
13. **Settle switches alone gave a 46 mV step at release.** With rst (settle
    mode), a 0.3/0.45 sg13_hv_nmos across each feedback capacitor, from inn to
    fb, the output stepped by 46 mV as rst fell (settle_release bench at tt).
    The first stage's o1 stepped by +5.5 mV, 0.55 fC of electrons left on its
    inn, which stage 2 multiplies by -10; stage 2's own switch added +9 mV. A
    10 us rst edge still left 22 mV. Cause: with C1 = 10 pF on inn, most of the
    first stage's channel charge goes to inn, not to the driven fb side. Fix:
    each switch 0.6/0.45 with a dummy on inn driven by the core's own
    complement of rst: 0.3/0.45 in stage 2 (half the channel, the overlap of
    the inn side), 0.3/0.9 in the first stage (the whole channel area, the
    same overlap). Both track the switch's Vgs over the corners. The step is
    now 4.4, 5.1 and 6.3 mV at tt, ss_cold and ff_hot (``signoff sim
    signoff/channel.toml settle_release``, first stage as its schematic).
14. **Power-up in settle mode still drifts for seconds.** With rst high until
    100 us after a 10 us supply ramp, inn and fb of both stages sit at vcm
    when rst falls, yet the output drifts 51 mV off rest by 6 ms at tt
    (powerup bench). Cause: the ramp leaves the pseudo-resistor stacks'
    inner nodes far from vcm (stage 2's n1 and n7 at 2.7 to 3.4 V, n4 at
    0.2 V, the first stage's r nodes 0.9 V high), since every element is off
    while its gate follows the supply; a switch across C4 does not reach
    them, and they discharge through the elements into inn after the release.
    A first run with the starting guesses showed a larger, false drift: a
    .nodeset also seeds the first point of a transient under uic, and the
    guesses' mid-supply inn charged the electrode through C1, which then
    relaxed by 3 mV in the first millisecond. The powerup bench now carries no
    guesses and finds rest by gmin stepping (the same rest as the guesses
    give, 1.6511 V at tt). Tried: a 0.3/30 and a 0.3/100 sg13_hv_nmos pulling
    stage 2's element reference pb low during rst, so that the elements
    conduct nanoamperes; n1 and n7 came back to vcm within 100 us, n4 did not
    (0.31 V), and the runs stopped at the release ("Timestep too small",
    node vcm). Fix: none yet; each stack node needs a path during settle.
15. **A 1 V electrode step is not back within 5 ms with rst pulsed.** With
    rst high for 100 us after the step's 200 us ramp, inn and fb return to
    vcm, but after the release o1 falls by 87 mV over 0.7 ms, and the output
    is still 145, 205 and 84 mV from rest 5.2 ms after the step at tt,
    ss_cold and ff_hot (overload_settle bench). Cause, in part: the
    electrode's constant-phase element relaxes for milliseconds after it has
    given C1 its 10 pC, and the channel passes a drift slower than its lower
    corner as gain times the first stage's time constant times its slope. At
    the end of the run the electrode node moves by 35, 37.5 and 30 uV/ms,
    which alone gives 56, 60 and 48 mV at the output; the rest is left by the
    stacks' inner nodes (note 16). 10 mV at 5 ms would need less than
    6 uV/ms at the electrode, which this electrode reaches about 9 ms after
    the step, so the row is out of reach with a 100 Hz lower corner. With the
    first stage as its schematic the deck stopped 12 us into the ramp at tt
    ("Timestep too small", node vcm), and at ss_cold with vntol 1 nV; reltol
    1e-4 set for the transient after the operating point carries all three
    corners through (``signoff sim signoff/channel.toml overload_settle
    --corner tt,ss_cold,ff_hot``). Tried: the switches alone; then a higher
    lower corner, with the first stage's element bias raised by the width of
    each element's replica sink in a netlist edited by hand (overload_settle
    deck at tt): 1.05 um for 137 Hz, the top of the stretch band (ac deck),
    gave 61 mV from rest at 5.2 ms; 1.115 um for 197 Hz, the specification's
    largest lower corner, gave recovery at 5.07 ms, still over 5 ms, with no
    margin left on the lower corner at the other corners (it is 8 % higher at
    ff_hot). Fix: none; the row stands as out of reach by this analysis and
    the three attempts.
16. **Holding the pseudo-resistor elements on during settle drags the stack
    at release.** Two more attempts at note 14, on stage 2 alone, with the
    powerup deck at tt. First, the element's replica MR cut by a series
    NMOS during rst, so that a weak replica of the element's own size (0.3/80)
    sets the gate and the element carries I1: no change, since the replica's
    own nodes recover at I1 (0.55 nA) and were still at 2.7 V (g) and 2.8 V
    (q) at the release, with the elements off. Second, every element gate
    pulled to vss during rst, with MR cut by a series NMOS whose gate follows
    a ramp (2.2 nA into 0.53 pF, then into 2 pF), and the switch across C4
    opened by an inverter chain once the ramp passes about 2.4 V. The stack
    sits within 1 mV of vcm 400 us after the ramp, but as the gates rise the
    elements' channel charge cannot leave through eight elements in series:
    the stack is dragged up to 3.0 V (0.6 ms ramp) and 2.1 V (3 ms ramp), and
    the output is 37 mV off rest at 6 ms. Cause: the charge left on the inner
    nodes is about (2n)^2 L^2 / (pi^2 mu T) in volts for n elements of length
    L, where T is the time per e-fold of the elements' conductance at the end
    of the release; for n = 8 and L = 80 um that is 5 mV only for T = 1 ms.
    Fix: none in this release. The circuit keeps the first cut of the settle
    mode; a stack with fewer or shorter elements, or a reset of the inner
    nodes that bypasses the elements' channels, is the candidate.

17. **Resetting the stacks' inner nodes directly leaves the element gates
    behind.** A fourth attempt at note 14, with the powerup deck at tt on
    netlists edited by hand: an sg13_hv_nmos from each node between two
    elements (stage 2's n1 to n7, the first stage's r1 to r5) to that stage's
    inn, gate on rst. First, 0.3/0.45 switches with a 0.3/0.45 dummy on inn
    each: the nodes sit at vcm until the release, but stage 2's element gates
    are still at 2.0 V then (1.28 V at rest), since the replica's sink of I1
    (0.55 nA) brings them down only at about 15 mV/us; as they fall after the
    release they drag the stack to 1.9 V, and each switch's charge kicks its
    node by -0.43 V (stage 2) and -0.45 to -0.6 V (first stage). The output is
    109 mV off rest at 6 ms. Second, 0.6/0.45 switches with a 0.3/0.45 dummy on
    the node and on inn each, and a sink of 10 x I1 (a 5/4 nmos on nref,
    through a switch on rst) into each stage 2 element's gate: the sinks' gates
    load nref, which its 1 nA diode charges too slowly, so the element gates
    were at 3.07 V at the release, and the first stage's nodes were kicked
    +0.17 to +0.22 V (the node takes about 40 % of a switch's charge, C1 the
    rest); 17 mV off rest at 6 ms, 13 mV at 4 and 5 ms. Third, that sink fed
    from ib (a 0.3/30 nmos, about 8 nA): it overpowers the element's own source
    into q (4 x I1), pulls q to 1.0 V and g to 0.5 V, and the run stopped at
    the release ("Timestep too small", node vcm). The new devices also leak
    into the stack: at rest, with rst low, seven 0.3/0.45 switches on stage
    2's nodes moved the output by +2.9 mV and seven dummies on its inn by
    +3.9 mV at tt (operating point of the powerup deck), and the switches left
    21.5 mV across the stack at ff, 70 C. Cause: the element gates have to
    come from the supply to their working level through I1 within the 100 us
    of settle, and any faster path must scale the replica's source and sink
    together. Fix: none; the circuit is unchanged. With the settle mode as it
    is, the output is within 10 mV of rest 113 ms after the start of the ramp
    at tt (``signoff sim signoff/channel.toml powerup --corner tt --at
    tstop=400m``), against 2.1 s without it (note 12); on the way it swings to
    -105 mV at 12.8 ms.

18. **Operating points lost at skewed crossings and in one mismatch sample,
    and one accepted at a power-up snapshot.** The ac bench found no operating
    point at sf, 3.0 V, 70 C, wcs, at fs, 3.0 V, 70 C, wcs and at fs, 3.6 V,
    70 C, bcs, nor in sample 70068 at tt (seed 7); at sf, 3.0 V, 70 C, bcs it
    printed a gain of -36 dB (``signoff sim benches/crossings.toml ac
    --corner CORNER --samples 0``; ``signoff sim signoff/channel.toml ac
    --corner tt --samples 70 --seed 7``). Each case powered up from 0 V in a
    transient (supply, vcm, trim pins and track clock ramped in 10 us, uic)
    comes up normally: at sf, 3.0 V, 70 C, bcs the first stage is back at vcm
    and stage 2 in control 1 ms after the ramp, and sample 70068 likewise, so
    the channel has no second state. Cause: Newton starts from guesses made at
    the sign-off corners, gmin and source stepping fail on the femtosiemens
    stacks, and the transient fallback either stops ("Transient op failed,
    timestep too small") or returns its end state, a point some microseconds
    into a power-up with the first stage at 1.80 V and stage 2 at the bottom
    rail, which the bench then linearised. abstol 1e-15 did not help. The
    latched channel of note 11 was such a snapshot. Fix: the settle mode. With
    a stand-in switch across C2 and C4 in a scratch copy, an operating point
    solved with the switches on, carried as nodesets into a second solve with
    them off, converged in all five lost cases and in sample 10027 with no
    guesses (gain 59.88 to 59.93 dB). The benches now take that route with the
    channel's own settle pin (note 20), and the mismatch summary counts an
    operating point from the transient fallback as lost.
19. **CI stopped at pip on a stock python.** With Debian's python3 first on
    PATH, .ci/run stopped at ``pip install`` ("externally-managed-
    environment"). Fix: ``make venv`` puts numpy, pytest and matplotlib in a
    virtual environment under build/ (apt's python3-venv where venv or
    ensurepip is missing), and the Makefile and .ci/run put it first on PATH,
    so that signoff's python3 post scripts and command benches use it too.
    The install part of .ci/run then ran with an empty HOME under both the
    stock python 3.13 and this machine's 3.11.
20. **The settle solve in the product benches: plots renamed, saves and a
    lower-cased path.** The route of note 18, built into every bench that
    solves an operating point (benches/settle_op.inc through the fixture and
    loop.inc; the trim and model benches solve the settled state once and
    carry it), failed three ways before it ran. The loop benches stopped ("no
    such vector as 'tdb'"): the settle solve's own op plot shifted the bench's
    plot names, so its first .ac was ac2 and ac1.vfb was gone. A deck's .save
    lines restrict an op's vectors too (a two-resistor deck with .save v(n1)
    printed "vector n2 is not available" after op), so the settle solve could
    not read the nodes of thd, function or power. The model bench found no
    settled state: wrnodev writes its file name in lower case
    (/work/hc2/...). Fix: the include saves every node for its own op and
    destroys its plot before the release, and reset brings back the deck's
    .save lines; wrnodev takes a name relative to the run's folder. The lost
    cases of note 18 then converged by Newton after the settle solve, with
    ngspice's transient fallback turned off (gain 59.87 to 59.92 dB; sf, 3.0
    V, 70 C, bcs 59.87 dB and 94.6 Hz), and so did all 71 runs of ``signoff
    sim signoff/channel.toml ac --corner tt --samples 70 --seed 7`` (sample
    70068 59.92 dB, 88.8 Hz) and all 28 at ff_hot with 27 samples, seed 1
    (sample 10027 59.84 dB, 90.1 Hz), first stage as its schematic. The cost
    is the settle solve itself: with rst high the stacks still hang on
    femtosiemens inside each element, and the solve needs dynamic gmin
    stepping, about 2,500 Newton iterations at tt (the first stage with the
    bias cell alone 1,382, stage 2 alone 1,603, the buffer 315, the bias cell
    166). An ac run takes 7 CPU seconds against 2, while the trim bench at
    ff_hot takes 106 CPU seconds for its 9 points against 408, since its
    fallback chain of guesses is gone, and holds all 9 where the old one lost
    ff, 70 C, 3.3 V at code 1 to the transient fallback (``signoff sim
    signoff/channel.toml trim --corner ff_hot --samples 0 -j 2``).

21. **Settle solve lost in a quarter to half of the mismatch samples.** With
    the tail filter in the drawn first stage, ``make mismatch`` lost 29 and 26
    of 100 samples at tt and 50 and 48 at ff_hot (seeds 1 and 7), and ``make
    crossings`` lost the ac and loop benches at most sf and fs crossings: the
    settle solve found no operating point by gmin or source stepping, and
    with the transient fallback off the run stopped. Cause: tg's only DC path
    is MFR, 2 GOhm whose drain junction sits in ib's well, so Newton had
    nothing to hold it while the rest of the channel moved. In a copy of a
    lost sample's deck, tg tied to ib made the settle solve converge at once.
    Fix: MTS, a 0.6/0.4 PMOS from tg to ib with its gate on rstb, in MFR's
    well, closed in settle mode; it also brings the tail current up with the
    supply in microseconds, where the filter alone left tg 162 mV off at
    100 us. ``signoff sim signoff/channel.toml ac --corner tt --samples 100
    --seed 1`` then converged in all 100 samples. The release step at tt went
    from 6.6 to 9.9 mV (settle_release bench).

22. **Startup bench stopped at a skewed crossing.** ``make crossings`` on the
    final channel stopped the startup bench's 1 ms ramp at sf, 3.0 V, 0 C,
    passives wcs, 261 us in ("Timestep too small", node vcm). The stacks'
    picoampere nodes sit under ngspice's default abstol (1 pA) and chgtol
    (10 fC), as they did in the overload bench (note 7). Fix: abstol 1e-14 and
    chgtol 1e-16 in the startup bench; the run then settles in 0 us with
    0.83 uA, and the sign-off corners give the same figures as before
    (``signoff sim signoff/channel.toml startup --corner tt,ss_cold,ff_hot``).

Buffer
------

1. **Output quiescent current off twice.** The class-AB output stage drew
   2.4 uA against a 1.25 uA design, and a first correction raised it to 3.3 uA.
   The quiescent current scales as W(MPO)/W(MB1), so a smaller replica MB1
   raises it. Fix: MB1 12/1 and MB3 4/1, which give 1.23 uA (operating point
   at tt, buffer alone with a 1 uA bias).
2. **Floating class-AB source starved.** M13 carried 0.3 nA because the top
   mirror's gate sat 0.23 V below pg with M5/M6 at 2/4 in strong inversion.
   Fix: M5/M6 at 24/2, the output device's current density, so that the gate
   tracks pg; M13/M14 now carry 0.07/0.15 uA.
3. **Fold sinks in triode.** M9/M10 sat at 0.16 V (tt) and 0.135 V (ss_cold)
   because the NMOS cascode bias from MB11 0.5/4 was only 0.79 V. Fix: MB11
   0.5/16, which puts their drains at 0.36 V.
4. **Clocked operating point lost.** With trk and hold both low at t = 0 the
   sampling capacitor floated, gmin and source stepping failed and ngspice fell
   back to a transient operating point. Fix: the sampler clocks start in hold
   (benches/clock_run.inc).
5. **Track-switch charge injection of about 1 mV on 2 pF**, signal-dependent,
   so a 0.2 % gain error of the held sample. Fix: track and reset switches
   halved to 0.5/0.45 and 1/0.4; injection is 0.6 mV or less and the ss_cold
   settling time fell from 1.27 us to 0.83 us.

Bias
----

1. **Core stayed at zero current after a supply ramp.** The operating point
   found the running state, but a transient from 0 V left the core dead
   (2 pA). The start-up pulled only pg down, while the cascode gate pc comes
   from MN5, whose gate is n1: with the core off, pc sat near vdd and the
   cascodes MP1c/MP2c stayed off, so no current reached n1. Fix: a second
   start-up device MS4 pulls pc down with pg. The startup bench now shows the
   core at 1.03 uA at tt after both the 10 us and the 1 ms ramp.
2. **Trim DAC spanned 0.53 to 1.85 times code 11** against the
   specification's 0.55 to 1.8. The base device (13.75/8) carried 0.567 uA,
   12.6 unit currents rather than 13.75, because the 1 um wide bit units
   carry about 9 % more current per width than the wide base. Fix: base and
   bits built from one unit device (1/8.5), 14 units of base and 1 to 16 of
   bits, each unit with its own switch (the base's always on), so every unit
   sees the same drain voltage. The span is 0.560 to 1.799 with steps of
   0.997 to 1.002 LSB at tt, ss_cold and ff_hot (dac bench,
   `signoff sim signoff/channel.toml dac --corner tt`). L = 8.5 um rather
   than 8 um keeps code 11 at the core's current (1.06 uA at tt), so the
   untrimmed corner at tt moves only from 51.11 to 51.03 kHz (ac bench).
3. **DAC bench without an operating point.** An operating point at every
   code cost about 5 s of gmin stepping each, a .dc sweep of the code fell
   back to gmin stepping at half the codes, and at ss_cold the channel's
   operating point failed at code 0 (and at code 26 with the trim bits
   reversed). Fix: the bench starts from 0 V with a supply ramp (uic) and
   steps the code in a transient, 5 us a code.
4. **DAC bench stopped in its supply ramp at tt** ("Timestep too small",
   node vcm, 13 us into the run) in the clean-clone CI run after the first
   stage's clamp was drawn; at ss_cold and ff_hot it ran. Cause: the default
   abstol (1 pA) and chgtol (10 fC), as in Channel, note 7. Fix: abstol 1e-14
   and chgtol 1e-16, as the overload, thd and function benches have; the
   rows read the same at the three corners (span 0.560 to 1.799, steps 0.997
   to 1.008 LSB, ``signoff sim signoff/channel.toml dac --corner
   tt,ss_cold,ff_hot``).

Stage 2
-------

1. **Output latched at a rail.** The first cut's input pair was wired with the
   wrong polarity, so the feedback was positive. Fix: inn drives M1, on the
   diode side of the load mirror.
2. **Default gmin swamps the pseudo-resistor stack.** With ngspice's 1 pS gmin
   at every node, the operating point failed or converged with the stack dead
   (stage 2's lower corner off by 10^5), because each element conducts only a
   few pS. It cannot be designed out. Fix: every run uses gmin = 1 fS (the
   [spice] options of the sign-off configuration and the loop bench).
3. **DC walk under a large signal.** With NMOS elements and pA follower chains,
   the output mean crept up 0.2 V within 2 ms at 0.5 V peak, 1 kHz: the chains
   could not slew the element gates, and body effect made each element rectify.
   Fix: PMOS elements in their own n-well, driven by follower chains at 0.56 nA
   and 1.2 nA; the conductance is still set by the replica's 2100:1 density
   ratio. The mean now moves by 1.6 mV or less and THD is 0.009 % or less at
   every corner (stage 2 alone, ideal bias current, 4 ms from the operating
   point).
4. **Operating point failed at the lowest trim current (0.55 uA)** with the pA
   chains. Fixed by the nA chains of note 3: it converges at codes 0, 11 and 31
   at every corner.
5. **12 % gain peaking at 13 Hz.** With each element's well tied to its own
   source node, 5 fF of well capacitance on each stack node turned the stack
   into an RC line whose phase lag acts as a negative capacitance against C4.
   Fix: the wells sit on q, a low-impedance copy driven by the follower. About
   2 % of peaking remains between 25 and 125 Hz from 0.3 fF estimated on the
   short stack nets; the layout must keep those nets under 0.5 fF.
6. **Stack re-centred at the top rail, so a 10 mV step held the channel's
   output at the bottom rail for about a second** (Channel, note 8). Each
   element's PMOS follower needs p = m + Vsg below vdd, so with stage 2's
   output near the top rail p stopped at vdd, q fell below m, g fell about
   1 V below m and the stack conducted nanoamperes. Fix: the follower chain is
   turned over. An NMOS follower MF shifts down from m and a matched NMOS
   diode MD1 with the same source and body shifts back up, so q and g hold
   on m up to the top rail. Below about 0.8 V p stops at vss, q and g stay
   high and the element turns off, so an overload at either rail leaves
   stage 2's input charge alone. MS supplies 4 x I1 and MK sinks 6 x I1, so
   MF and MD1 carry 3 x I1 each and MN's I1 can never take all of MS's
   current under mismatch. The channel's lower corner is now 103.1 Hz at tt,
   95.6 Hz at ss_cold and 111.8 Hz at ff_hot (ac bench). The 10 mV step now
   recovers (overload bench, Corner crossings, section 2).
7. **Operating point lost in 4 of 50 mismatch samples** with the chain of
   note 6 (``signoff sim signoff/channel.toml ac --corner tt --samples 50``),
   from the fixture's mid-supply guesses or from none: gmin stepping, source
   stepping and the transient fallback all failed, or the fallback left a dead
   channel. Cause: from ngspice's own starting point the femtosiemens nodes
   are pulled to the rails by gmin stepping, where the turned-over chain
   switches its elements off. Fix: the benches start Newton from the whole
   channel's operating point at tt (benches/guesses.inc, written by
   ``make guesses``). All 50 samples converged, 46 of them by Newton alone
   in about 2 s against about 12 s of gmin stepping.

First stage layout
------------------

1. **m shorted to g in every pseudo-resistor element.** The first LVS
   (`signoff extract signoff/lna.toml lna_core`) found 45 nets against 51: MB's
   gate strap and MF's gate strap, both placed in the 2.2 um gap between MA and
   MB, overlapped in Metal2. Fix: a 3 um gap with MF's gate strap halfway
   between MA's m strip and MB's gate strap; LVS matches.
2. **Latch-up and tap rules.** The kit's deck found LU.a and LU.b (devices over
   20 um from a tie, with one tap at each group's end), NW.e1 (a tap 0.6 um
   inside its well, 0.62 needed), and Cnt.b and M1.b where tap pieces abutted.
   Fix: every device group inside a guard ring of kit taps, side pieces 0.1 um
   short of the corners with Activ, Metal1 and pSD drawn over the whole ring;
   a row of ntaps above MA and MB. `signoff run signoff/lna.toml --only drc`:
   no violation.
3. **Gain lowered by wiring on the feedback capacitor.** On the first
   extraction the channel's gain was 59.74 dB at tt (`signoff sim
   signoff/channel.toml ac --corner tt --samples 0`): the fb and inn trunks ran
   side by side (5.7 fF fb-inn, 5.7 % of C2), and TopMetal1 joins of C1 lay over
   Metal5 joins (171 fF in-inn, C1 alone). Fix: vss trunk between fb and inn,
   2 um joins at opposite ends of each side; fb-inn 1.2 fF, in-inn 115 fF, gain
   60.07 dB in the same run.
4. **TopMetal1 notches at each element's gate capacitor.** The first DRC of
   the resized drawing (`signoff run signoff/lna.toml -j 2`, after CG, a 3.6 um
   cmim on g, was added to each element) found 12 TM1.b (space or notch
   1.64 um): the 2 um TopMetal1 strap from CG's 2.52 um top plate to its stack
   down to g left 0.26 um notches on both sides. Fix: the strap spans the top
   plate's whole height; `signoff run signoff/lna.toml --only drc`: no
   violation.
5. **Gain 58.77 dB at tt with the clamp first drawn** (``make mismatch``,
   tt). The clamp sat in the nmos row 150 um from the trunks, and its fb and
   inn tracks took the channel's two last tracks, side by side, which added
   17 fF to C2's 100 fF. Fix: the clamp at the row's end next to the trunks,
   and fb and inn on the channel's outer tracks (fb at the top, inn at the
   bottom); 2.4 fF of fb to inn remains in the extraction, where the same
   drawing without the clamp listed none, and the gain at tt is 59.92 dB against
   60.06 dB before the clamp (``signoff sim signoff/channel.toml ac --corner
   tt``).
6. **inn beside bias nets that follow vdd.** With the pair's well on the tail
   (First stage, note 11) the extraction (``signoff extract signoff/lna.toml
   lna_core``) still listed 2.1 fF of inn to vbp: in the nmos row's channel the
   clamp's inn track, at the bottom, lay beside vbp's on the 27 um to the
   trunks. Fix: vss takes the track beside inn wherever both come into one
   channel; inn to vbp is now under 0.2 fF.
7. **tg's track over the substrate.** The tail filter's tg runs the whole
   tail row in Metal3; with the substrate under it, tg followed vdd by only
   0.989 (First stage, note 12). Fix: a Metal1 plate on vdd under the tail's
   channel, tied up to the vdd track just right of the rows. It took tg to
   vss from 24.4 to 20.4 fF only; `signoff run signoff/lna.toml -j 2`: DRC
   and LVS pass.
8. **Release step of 69 mV with the settle switch first drawn.** The first
   drawing put the switch left of the clamp with every strap down into the
   nmos row's channel: rst's track to its trunk crossed six inn straps (MRD's,
   MRS's and the clamp's), and MRS's rst strap ran beside MRD's inn end. The
   extraction listed 0.56 fF of rst to inn against 0.38 fF of rstb to inn,
   and the output stepped by 69.4 mV as rst fell (``signoff sim
   signoff/channel.toml settle_release --corner tt --samples 0``; 4.4 mV on
   the schematic). Cause: rst and rstb swing the whole supply in opposite
   directions, so the difference of their wiring to inn stays on inn once
   MRS is off; copies of the extracted deck without either capacitor gave
   about 31 mV of output per 0.1 fF between them. Fix: the inn ends of the
   switch and the clamp strapped up into the pair's channel, where inn runs
   already, so that the nmos row's channel holds no inn and rst's track
   crosses none; 4 um between MRD and MRS. rst and rstb to inn are now 0.13
   and 0.15 fF, fb to inn 1.7 fF (2.9 fF before), and the step 6.6, 0.7 and
   10.3 mV at tt, ss_cold and ff_hot in the same bench.

Model
-----

1. **Block fits over the whole sweep missed the band.** The first model bench
   fitted each stage's transfer from 0.3 Hz (stage 2) or 10 Hz (first stage)
   to 1 MHz with one high-pass, one pole and one zero. Stage 2's midband gain
   came out 10.33 against 9.99 measured, and the fit was 0.9 dB off near
   10 Hz, where stage 2's gain rises up to 0.8 dB above its midband value; the
   first stage's fit put its single pole at 595 kHz to absorb the response
   above 500 kHz. Cause: a first-order form cannot follow either stage over
   the whole sweep, and the least squares traded the band for the ends. Fix:
   both fits stop at 200 kHz, four times the upper corner; stage 2's high-pass
   corner is its measured -3 dB point and its gain, pole and zero are fitted
   from 100 Hz up. Stage 2's fit is then within 0.03 dB at 50 kHz at codes 0,
   11 and 31, and the model's corner within 1 % of the channel's at tt
   (`signoff sim signoff/channel.toml model --corner tt`).
2. **Corner 14 % high without the first stage's shelf.** In the channel the
   first stage's gain falls slowly above a few kilohertz, 0.56 dB at 50 kHz and
   1.1 dB at 200 kHz at tt (extracted), although its -3 dB point lies at
   929 kHz (blocks run of the model bench at tt). A single pole there loses
   only 0.01 dB at 50 kHz, and with stage 2's pole at 58.1 kHz the corner
   comes out near 57 kHz against the channel's 49.9 kHz (an estimate from the
   two stages' measured transfers, not a model run).
   Fix: the model's first stage carries a shelf (a pole and a zero near
   30 kHz, fitted with the stage's gain, high-pass and pole); the cause of the
   shelf in the circuit was not traced here, and the extraction deepens it by
   0.2 to 0.3 dB against the schematic.
3. **Output swing from an open loop took 5.5 minutes and failed.** The first
   swing run held stage 2's feedback node at vcm and swept it by 0.1 V each
   way, with the buffer on its load: the operating point took gmin stepping
   and the sweep ended without a solution. Fix: the buffer alone, driven from
   a source on its input and swept from vdd/2 to each rail on the sampling
   load. The model's swing is then the buffer's alone, within 1.2 mV of each
   rail at the three corners; stage 2's own output limits are not measured.
4. **Every code but 11 needed gmin stepping.** The model bench's runs at codes
   0, 4, 25 and 31 took 10 to 35 s against 2 s at code 11, with gmin stepping
   in the log. Starting from the code-11 operating point of the same bench did not help.
   Cause: the starting guesses held the trim DAC's switch nodes (the bias
   cell's d0 to d4 and t0b to t4b) at code 11's levels, so every other code
   started with some switches the wrong way. Fix: ``make guesses`` leaves those
   nodes out, and Newton sets them from the pins; the model bench at tt then
   takes 29 CPU seconds, every run converging by Newton.
5. **The model's transient stopped at its first step.** With the cards of the
   model bench, every transient of the model stopped with "Timestep too small"
   at node vcm, even with no input; ``.options abstol=1e-6`` let it run. The
   model bench runs only .ac and .noise and never showed it. Cause: each
   internal node's equation was a 1 S current, and the high-pass states
   carried ddt() terms of up to 0.06 F, whose rounding at a 1.65 V node gave
   currents far above the 1 pA abstol. Fix: every internal equation is
   written as a current through 1 nS (the noise current scaled by its
   square); the transient then runs at ngspice's default tolerances and the
   model bench's figures are unchanged (``signoff sim signoff/channel.toml
   model --corner tt``: fh_error_pct 0.90 before and after).

Tile
----

1. **Sixteen channels on one vcm node stalled the solver.** A hand run of
   four channels with their readout switches and clocked column samplers
   (10 us, tt) took 6,498 Newton iterations for 337 time points; with each
   channel on its own vcm node it took 395 for 169, as one channel does
   (about 2.3 a point). ngspice's Sparse solver took 395 on the shared node
   too, so the cause is KLU's pivoting on a node that many high-impedance
   gates share, with 1 fS of gmin; a 20 pF capacitor on the shared node did
   not help. The sixteen-channel version of that run would have taken hours
   for 200 us. Fix: each unit taps vcm and the stimulation line through its
   own 1 kohm of rppd (spice/unit.spice), the order of the drawn line's own
   resistance; it adds 0.9 uVrms in the band, as the fixture's own 1 kohm of
   vcm source does. Sixteen channels then ran 10 us in 170 time points and
   400 iterations.
2. **No operating point for the tile.** With the logic's outputs at their
   reset levels, dynamic and true gmin stepping, source stepping and the
   transient fallback all failed (KLU reported singular matrices at PSP
   devices' internal nodes), also with the stimulation units taken out, with
   the column buffers and tile bias taken out, and with ideal level shifters
   (hand runs of the tile's deck at tt). Sixteen whole units (channel,
   stimulation unit, readout switch, taps) with their control lines from
   sources converged in 101 s, and the tile with the power-on reset taken
   out (its safe line tied low) converged in 104 s: the power-on reset is
   what stops the solve. Nodesets at the reset's own released state (its
   operating point alone, at tt) did not cure it. A power-up from zero
   (uic, vdd and vddd ramped in 10 us) stopped at 7.9 us with "timestep too
   small" at vcm, with KLU and with Sparse. Not fixed yet: the power-on
   reset's DC state needs a node that the solver can find (its timer and
   feedback make a latch whose released state hangs on nA devices), and the
   ramp's failure is not isolated; the tile's rows stay open.
3. **Power-on reset 270 us at tt.** The first cut's 0.49 pF timer held the
   tile for 269 us at tt and 313 us at ss_cold, against the plan's at least
   100 us; every power-up, and every tile bench, waited for it. Fix: 0.26 pF
   (13 x 13 um): 141 us at tt, 165 us at ss_cold and 125 us at ff_hot, its fastest corner
   (`signoff sim signoff/tile.toml por_ls`).
4. **A level shifter's output left its safe level as vdd came up after
   vddd.** por_ls at tt gave safe_violations = 1: in the vddd-first order the
   ls output followed vdd to 0.69 V while vdd rose through 0.5-0.75 V, before
   safe caught up. Cause: the power-on reset's 4/0.5 output PMOS had 1 pF of
   shifters' safe inputs to charge while the shifter's NOR pull-up had 20 fF.
   Fix: the power-on reset's output PMOS 16/0.4, the NOR's PMOS 1/2 each:
   0 violations, 72 mV peak at tt; the shifter's delay rose from 1.2 to
   2.7 ns at ss_cold, against 20.
5. **Tile bias started late.** The core started only at vdd 2.87 V of a
   10 us ramp at tt (settled 9.9 us after it). Cause: three 0.3/100 start-up
   pull-ups in series charged their own gate capacitance slowly at low vdd.
   Fix: two, as in the channel's bias cell: start at about 2.4 V, settled
   6.9 us after the ramp at tt (`tbias_startup`).
6. **Stimulation unit drew 1.3 uA disabled,** against 10 nA, 14 us after en
   fell (first stim run at tt). Cause: the class-AB bias nodes were left
   floating, and their gates decayed slowly from the enabled levels. Fix:
   park them at the rails while disabled: 0.12 nA at tt, 0.33 nA at ff_hot.
7. **Column buffer at 49.6 uW while sampling** against 29 uW at rest (first
   colbuf run at tt). Cause: 20-30 uA of shoot-through in the output pair
   during each slew, when the compensation capacitor's current exceeded the
   fold sink and left the NMOS gate undriven. Fix: fold sinks at 1.5 times
   the tail, compensation scaled with the tails: 29.4 uW at tt.
8. **Column buffer phase margin 57.8 deg at ff_hot** with 0.49 pF of
   compensation and 2.2 uA in the output. Fix: 0.6 pF and 2.7 uA: 66.9 deg
   at ff_hot, 3.5 MHz unity gain at ss_cold (`loop_colbuf`).
9. **Stimulation loop stuck at 62 deg** however its output current was
   raised (hand runs with a 10 pF stand-in load). Cause: the output pole is
   the electrode's 6 kohm against the channel's 10 pF input, about 2.6 MHz,
   and at 0.65 uA the output stage's gain into 6 kohm is below one, so the
   Miller capacitor cannot split the poles. Fix: the compensation raised from
   0.34 to 0.6 pF, unity gain at 0.6 MHz: 70.9 deg at tt (`loop_stim`).
10. **The logic was clocked twice a period** (slot 625 ns, not 1.25 us) with
    the clock as an analog pulse through a two-threshold bridge: between its
    thresholds the bridge passes an unknown, and Icarus takes 0-x-1 as two
    rising edges. Fix: one threshold on every input bridge, and the clock a
    digital source (`ctrl_cosim`: slot_us 1.25).
11. **The logic's safe outputs were at 0 V at the operating point:** d_cosim
    drives every output 0 until the first time step. Fix: the co-simulation
    wrapper sends each output XOR its reset value, and the bridges invert it
    back (`ctrl_cosim`: op_unsafe 0, reset_unsafe 0).
12. **A reset check counted an unknown output where every bit was known:**
    Icarus 13's $isunknown returns 1 on a 97-bit concatenation of known
    values. The smoke test uses the reduction XOR compared with x instead;
    the locked reset test (next issue) must do the same.
13. **The tile's bench stopped in CI at once:** "VVP input file 12.0 can not
    be run with run time version 13.0". With the distribution's /usr/bin
    first on PATH (as CI runs it), make netlist compiled the logic with that
    Icarus 12, while ngspice's co-simulation runtime belongs to the Icarus 13
    installed beside it. Fix: the Makefile takes the iverilog beside
    ngspice, and .ci/run stops where there is none (a clean-clone CI run of
    96f8317 showed the error; the next showed the tile's own).
14. **Column buffer phase margin 58.8 deg at ff_hot from the tile bias.**
    Fed from the tile bias (1.301 uA at ff_hot, 0.823 uA at ss_cold) instead
    of an ideal 1 uA, loop_colbuf gave 71.5, 73.7 and 58.8 deg and 3.61, 2.94
    and 4.25 MHz at tt, ss_cold and ff_hot; colbuf gave 5.72 mV at ss_cold
    (the 1 V step down to 0.5 V slewed at 1.2 V/us and finished on the PMOS
    pair alone after the window) and 40.4 uW at ff_hot. Cause: the crossover
    follows ib, the phase lag near it does not. In hand runs at ff_hot with
    20 fF in place of the sampler, ib from 0.7 to 1.8 uA moved the crossover
    from 2.5 to 5.6 MHz while the phase at 4 MHz stayed at -109 to -111 deg.
    The lag came from the two equal Miller paths together: either capacitor
    alone gave 77 or 79 deg at a crossover two or four times higher, and
    50 fF added at any internal node moved the margin by at most 2.3 deg.
    Attempts: (1) the Miller capacitors split 0.3 and 1.1 pF, pairs as they
    were: 73.8 deg at ff_hot, but the PMOS pair's 0.82 uA slewed 1.1 pF too
    slowly (28.9 mV at ss_cold) and the output pair shot through in slews
    (50.8 uW at ff_hot); (2) pairs of 1/1 and 2/1 in moderate inversion,
    0.45 pF each: 67.9 deg, but 5.96 mV at ss_cold; (3) the fix below
    without its PMOS-side capacitor: 72.1 deg at ff_hot, but 2 uW more in
    slews at tt and 39.95 uW at ff_hot. Fix: input pairs of 3/3 and 6/3 in
    moderate inversion (gm/I 16 /V against 29, 1.8 times the slew for the
    same unity-gain frequency), tails of 0.75 ib, 0.42 pF into the NMOS
    cascode's source and 0.05 pF into the PMOS one's: 77.8, 80.0 and
    68.9 deg, 3.83, 3.13 and 4.54 MHz, 0.95, 0.62 and 1.31 mV, 27.8, 21.2
    and 38.2 uW (`signoff sim signoff/tile.toml loop_colbuf colbuf`, three
    corners). Its price is input offset: colbuf under mismatch (16 samples
    at tt) gives 1.3 to 8.8 mV, against 0.7 to 4.5 mV before.
15. **The tile's bench would have held CI past its two hours.** In a
    clean-clone CI run of 5c81578 the bench's three corners were still in
    true gmin stepping after more than 22 CPU minutes each (Newton and
    dynamic gmin stepping had failed in the first 5), with the bench's
    time-out at 120 minutes a run; the run was stopped. Cause: ngspice's
    default operating-point search, on a tile whose operating point no
    method finds (note 2). Fix: the bench's operating point is Newton from
    its nodesets, then 10 us of transient operating point (``optran 1 0 0
    100n 10u 0``); it fails after 66 s at tt (`signoff sim
    signoff/tile.toml tile --corner tt`), and the tile's rows stay open.
