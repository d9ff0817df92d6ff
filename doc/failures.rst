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
11. **Lower corner's mean + 3 sigma over 200 Hz cold with bcs passives.** The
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
