# Recording channel for a CMOS microelectrode array, IHP SG13G2

This IP is one per-electrode recording channel of a CMOS microelectrode-array
biosensor on which cardiomyocytes and neurons are cultured. It amplifies the
signal of a platinum-black electrode by 60 dB in a band from about 100 Hz to a
trimmed 50 kHz, and drives the column ADC that samples it at 200 kS/s on 2 pF.
It is built from the sg13_hv MOS devices, cap_cmim capacitors and rppd
resistors of IHP SG13G2, for 3.3 V (3.0 to 3.6 V) and 0 to 70 C.

The upper corner is the closed-loop pole of the second stage, whose
transconductance comes from a constant-gm bias and so follows 1/R. The pole then
moves only with the product of the rppd and cap_cmim corners, and a 5-bit trim of
stage 2's bias current, set once per part at 27 C and 3.3 V, takes that spread
out. The first stage's own closed-loop pole is kept well above it. The published
two-stage design that this channel carries over ("CMOS microelectrode array for
the monitoring of electrogenic cells", Biosensors and Bioelectronics, 2004)
let the first op-amp's dominant pole set the upper corner, which landed at
72 kHz against 50 kHz with a wide spread.

## 1. Block diagram

The channel holds four blocks and no devices of its own (spice/channel.spice).

```
                          C2 || 6 pseudo-R          C4 || 8 pseudo-R
                           +----||----+              +----||----+
                           |          |              |          |
 bath --[electrode]-- in --+--C1--+---[lna]--- o1 ---+--C3--+---[stage2]--- o2 ---[buffer]--- out --> switch + 2 pF
 (vcm)                  x100      |  + at vcm         x10   |  + at vcm        unity gain
                                  |                         |                      |
                          ib_lna  +----------[bias]---------+ ib_s2       ib_buf --+
                                             t4..t0 (trim)
```

| Block | Schematic | Ports | Contents |
|---|---|---|---|
| channel | spice/channel.spice | vdd vss in vcm out t4 t3 t2 t1 t0 | the four blocks, wired |
| lna | spice/lna.spice over xschem/lna_core.sch | vdd vss in vcm ib out | cascoded current-mirror OTA with a PMOS input pair; C1 = 100 and C2 = 1 unit of 100 fF with a dummy ring; 6 replica-biased pseudo-resistor elements across C2; a diode clamp each way across C2 for overload; drawn (layout/lna_core.py) |
| stage2 | xschem/stage2.sch | vdd vss in vcm ib out | Miller two-stage OTA with an NMOS pair of the bias core's type and L; C3 = 10 and C4 = 1 unit of 48.7 fF; 8 replica-biased pseudo-resistor elements across C4 |
| bias | xschem/bias.sch | vdd vss t4 t3 t2 t1 t0 ib_lna ib_s2 ib_buf | NMOS beta multiplier, K = 4, on rppd, cascoded PMOS mirror, start-up; binary-weighted 5-bit DAC of one unit device (14 + code units) into a cascoded ib_s2 |
| buffer | xschem/buffer.sch | vdd vss in ib out | rail-to-rail input, class-AB output, unity gain |

## 2. Pins

The pins of `channel` are listed below.

| Pin | Type | Direction | Range |
|---|---|---|---|
| vdd | power | in | 3.0 to 3.6 V |
| vss | ground | in | 0 V |
| in | signal | in | electrode, AC-coupled; DC set by the first stage |
| vcm | signal | in | vdd/2, held by the tile; the bath is held at the same potential |
| out | signal | out | vcm ± 0.5 V into the sampling switch and 2 pF |
| t4..t0 | digital, static | in | trim word; 0 or vdd; code 01011 (11) is nominal |

## 3. Results

The table below gives the worst figure of each row of the specification over the three corners
(tt: 3.3 V, 27 C; ss_cold: ss, 3.0 V, 0 C, rppd and cmim wcs; ff_hot: ff, 3.6 V, 70 C, bcs). Every
figure is from one run of `bash .ci/run` (so `signoff run` on signoff/channel.toml and
signoff/lna.toml) on a clean clone of the commit that made the trim bench share its runs at the
trim conditions, with an empty HOME. In every channel row the first stage is its drawn layout, extracted by Magic
(capacitance only); stage 2, the bias cell and the buffer are their schematics. signoff's table
words each channel row "on the schematic", since three of the four blocks are. The upper corner is
after trim at 27 C and 3.3 V, over 3.0/3.3/3.6 V and 0/27/70 C at each process corner; every other
row is at trim code 11. That run ended SIGNOFF OPEN for the channel (the model's agreement is the
one failing item, listed in signoff/pending) and SIGNOFF PASS for the drawn first stage; each CI
run prints its own tables in build/signoff/NAME/spec/table.md.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| midband gain at 1 kHz | 59.5 to 60.5 dB | 59.89 dB (59.89 to 59.93) | ff_hot | met |
| upper corner after trim | 45 to 55 kHz | 46.09 kHz (46.09 to 52.58) | ss_cold process, 70 C, 3.0 V | met |
| upper corner at code 11 (stretch) | 45 to 55 kHz | 65.1 kHz (38.3 to 65.1) | ff_hot process, 0 C, 3.6 V | missed, stretch |
| lower corner | at most 200 Hz | 110 Hz (94 to 110) | ff_hot | met |
| lower corner band (stretch) | 70 to 140 Hz | 94 Hz | ss_cold | met |
| input-referred noise, 100 Hz to 50 kHz, electrode included, first stage extracted | at most 12 uVrms | 5.98 uVrms (5.18 to 5.98) | ff_hot | met |
| noise (stretch) | at most 8 uVrms | 5.98 uVrms | ff_hot | met |
| THD, 0.5 mV peak at 1 kHz, output with the sampler in track | at most 1 % | 0.049 % (0.040 to 0.049) | ss_cold | met |
| gain spread under mismatch, one sigma of 50 samples | at most 0.1 dB | 0.021 dB | tt | met |
| supply power | at most 150 uW | 131.4 uW | tt | met |
| sampled gain, whole channel, typical | 59.5 to 60.5 dB | 59.82 dB | tt | met |
| sampled gain, whole channel, every corner | 59.5 to 60.5 dB | 59.80 dB (59.80 to 59.82) | ss_cold | met |
| first stage's closed-loop pole, in the channel | at least 150 kHz | 492 kHz | ss_cold | met |
| first stage phase margin, in the channel | at least 60 deg | 73.5 deg | ff_hot | met |
| first stage phase margin, signoff/lna.toml | at least 60 deg | 73.5 deg | ff_hot | met |
| stage 2 phase margin | at least 60 deg | 97.1 deg | ff_hot | met |
| buffer phase margin, 2 pF load | at least 60 deg | 68.9 deg | ff_hot | met |
| bias settling after a 10 us or 1 ms supply ramp | at most 100 us | 0.55 us | ss_cold, 10 us ramp | met |
| core current after start-up | at least 0.1 uA | 0.84 uA | ss_cold | met |
| model's upper corner against the transistors | at most 5 % | not built | | open |

The project's own rows on the trim DAC (dac bench, ib_s2 at every code) were met at every corner in
the same run: code 0 gives 0.560 and code 31 gives 1.799 times the code-11 current (rows 0.53 to
0.57 and 1.78 to 1.82), every step lies between 0.997 and 1.008 of the nominal LSB (rows 0.5 to
1.5), and the codes are monotonic. The trim search chose code 11 at tt, 25 at ss_cold and 2 at
ff_hot. After trim the corner moves by -3.9 to -4.6 % from 27 C to 70 C and +2.9 to +3.5 % to 0 C,
and by -2.9 to +2.1 % over 3.0 to 3.6 V. In the same run the buffer settled each 0.5 V step on 2 pF
to within 0.54 mV of its input at the end of the track phase (settle_err_mv, function bench,
ss_cold). The frequency response at tt (doc/response.png) is the same run's ac bench at tt, first
stage extracted (59.92 dB, 101.4 Hz and 49.9 kHz at code 11); `make sim` draws it again. The drawn
first stage's overload clamp (section 3.2) lowered the gain by 0.14 dB from the 60.06 dB of the
landing before it, through 2.4 fF of wiring between fb and inn.

![Frequency response at tt](doc/response.png)

### 3.1 Mismatch

The lower corner's spread under mismatch is recorded outside CI by `make mismatch JOBS=3`: 100
samples of the ac bench at tt and at ff_hot with seed 1, first stage extracted, summarised in
build/mismatch/summary.md. The table is from that run on the commit that made the starting guesses
the operating points of the three sign-off corners. At ff_hot one sample of the 100 (sample 10027)
found no operating point: gmin stepping, source stepping and the transient fallback failed, and
by hand so did guesses 10 mV off, tighter tolerances and more gmin steps. The summary lists it and
the target fails; the ff_hot figures are over the other 99. Before the first stage's
pseudo-resistor references were sized for matching, 16 samples spread the corner from 51 to 191 Hz
at tt (sigma 37 % of the mean) and from 67 to 220 Hz at ff_hot.

| Corner | Samples | Mean | Sigma | Sigma/mean | Min | Max | Mean + 3 sigma | Gain sigma |
|---|---|---|---|---|---|---|---|---|
| tt | 100 of 100 | 98.7 Hz | 11.0 Hz | 11.2 % | 70.5 Hz | 129.6 Hz | 131.7 Hz | 0.025 dB |
| ff_hot | 99 of 100 | 107.5 Hz | 10.7 Hz | 9.9 % | 79.2 Hz | 137.7 Hz | 139.5 Hz | 0.025 dB |

In the same tt draw the untrimmed upper corner ranged from 45.7 to 53.0 kHz, which no row bounds.

### 3.2 Corner crossings and overload

`make crossings` runs each block's shortest bench at three crossings of the specification's ranges
(slow and cold with the passives at bcs, fast and hot at 3.0 V, fast and hot with the passives at
wcs) and the overload steps at tt; its record is the document "Corner crossings" in doc/. Every
bench found its operating point at every crossing, and every stability, start-up, gain and lower
corner row holds there; the lower corner's stretch band is missed at both passive extremes (66.5
and 153.5 Hz). The channel runs through a 10 mV and a 1 V step at the electrode and recovers: its
output is back within 10 mV of rest 123 ms after the 10 mV step and 209 ms after the 1 V step, the
first stage within 3 mV of rest after 9.3 and 10.8 ms. The last part of each recovery is stage 2's
high-pass decay (a 43 ms time constant). A diode clamp each way across the first stage's C2
recharges C1 after a large step, which its pseudo-resistor elements alone took about 0.45 s to do.

### 3.3 CPU time

The table gives each bench's elapsed seconds a run in the same clean-clone CI run, from its run
folder's file times. The runs shared 8 cores, eight at a time, and were CPU-bound, so these are
close to CPU seconds, except for trim (below). The whole `bash .ci/run` took 3,489 s of user time
(58.2 CPU minutes, the tools and tests included) and 12.4 minutes on 8 cores. ngspice runs
single-threaded.

| Bench | Runs in CI | Seconds a run | CI total, CPU minutes |
|---|---|---|---|
| ac | 3 corners + 50 mismatch samples | 1.7 (1.6 to 21) | 2.4 |
| trim | 27 points; one 5-run search at 27 C and 3.3 V a process corner, and 2 to 6 runs at each point | see below | 19.2 |
| noise | 3 | 1.8 | 0.1 |
| thd | 3 | 9 (3 ms, sampler in track) | 0.5 |
| function | 3 | 334 (310 to 352; 4 ms in track, 1.05 ms clocked) | 16.6 |
| power | 1 | 85 (250 us clocked) | 1.4 |
| startup | 6 | 25 to 32 (10 us ramp), 75 to 88 (1 ms ramp) | 5.7 |
| dac | 3 | 82 (82 to 90) | 4.2 |
| loop_lna, loop_stage2, loop_buffer | 3 each | 2.3, 2.5, 2.2 | 0.3 |
| fault trim_bits_reversed (dac bench again) | 3 | 86 (83 to 100) | 4.5 (104 s on 8 cores) |
| signoff/lna.toml: DRC, LVS, extraction, loop_lna at 3 corners, fault | 3 loop_lna | DRC 15, LVS 6, extraction 6, loop_lna about 3, fault 9 | about 0.7 |

The trim bench's points of one process corner share its runs at 27 C and 3.3 V, and wait for the
point that makes each of them, so their folder times count that wait and are no measure of CPU
time. Its figure is the user time of the trim bench alone on the same design, 27 points with 8
jobs (`signoff sim signoff/channel.toml trim --corner tt,ss_cold,ff_hot -j 8`: 19.2 CPU minutes,
6.5 minutes on 8 cores, the same figures as CI's). The benches come to about 56 CPU minutes,
within the plan's 60. Since the starting guesses became the operating points of the three
sign-off corners, the ac, noise and loop runs converge by Newton alone, with no gmin stepping, and
take 2 to 3 s where they took 15 to 52. The function bench's 5 ms transient is now the largest
single run.

## 4. Layout of the first stage

The first stage's amplifier cell, lna_core, is drawn by layout/lna_core.py, a KLayout script that
places the kit's PCells one at a time and wires them in Metal2 straps, Metal3 tracks and Metal4
trunks (`make layout` writes build/layout/lna_core.gds). Its out and fb are separate ports, so
that loop_lna breaks the loop on the extraction; spice/lna.spice joins them. The cell is 518 by
161 um, 83,501 um2, with 2,262 fF of extracted wiring capacitance, 2.4 fF of it between fb and inn
across C2 (`signoff run signoff/lna.toml`, same CI run).
The matching is as follows.

| Devices | Arrangement |
|---|---|
| C1 (100 units), C2 (1 unit), 100 fF cap_cmim | 13 x 12 array: an 11 x 10 core in a ring of 46 dummies; C2 in the middle column with the core's 9 dummies, so C1's centroid is the array's centre; top plates on in and fb, bottom plates on inn |
| input pair M1, M2 (4 x 100/1 each) | one row D A B B A A B B A D in its own n-well on vdd, dummies on vdd |
| loads and mirror outputs M3 to M6 | D M5 M3 M4 M6 D, cascode and mirror pairs side by side |
| tail (12 units) and the ib diode | six units, the diode, six units |
| pseudo-resistor elements | one column each, MA and MB in line with m between them; each MN and MS a unit of the shared MNY and MPX, drawn the same way round |
| overload clamp MCA, MCB (0.6/2 each) | side by side in one ring at the end of the nmos row, next to the fb and inn trunks; fb and inn on the channel's outer tracks |
| every group | its own guard ring, and a substrate ring round the transistors |

![Layout of lna_core](doc/lna_core_layout.png)

## 5. Tools

The project needs these tools on the machine:

- `signoff`, the project's sign-off command (`signoff help`). Its last line is the verdict,
  and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that every failing item is
  listed in signoff/pending.
- ngspice 45 with OSDI, xschem, and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
- KLayout with Python (the layout script and its picture), and Magic and netgen, which signoff
  runs for extraction and LVS.
- Python 3 with numpy and pytest; matplotlib for the plots of `make sim`.

## 6. Commands

```
make sim        # the channel at the typical corner: table of figures and doc/response.png
make layout     # the drawn first stage: build/layout/lna_core.gds
make check      # what CI runs: netlists, layout, tests, then signoff run on each configuration in signoff/
make mismatch   # outside CI: 100 mismatch samples of the ac bench at tt and ff_hot
make crossings  # outside CI: each block's shortest bench at the corner crossings, overload steps
make guesses    # after a change to any cell: the benches' starting guesses (benches/guesses*.inc)
```

The benches start Newton from the channel's operating points at tt, ss_cold and ff_hot, each node
linear in vdd between the three supplies (benches/guesses.inc, written by `make guesses`): the
pseudo-resistor stacks carry femtosiemens, and from ngspice's own starting point, or from one
corner's operating point at another, the operating point is lost or found latched at a rail.

`make netlist` writes the leaf cells' netlists from xschem into build/netlist/. One bench at one
corner runs with `signoff sim signoff/channel.toml BENCH --corner tt --samples 0`.

## 7. Open items

Every open item is listed in signoff/pending, which CI prints: the Verilog-A model, its agreement
row and the planted fault that must move one of its figures; one mismatch sample at ff_hot without
an operating point; and the datasheet.

## 8. Repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells and their sub-schematics and symbols |
| spice/ | the channel, above the leaves |
| benches/ | ngspice decks, one per figure, their shared parts (electrode, sampler, fixture, loop injection), the crossings configuration and the mismatch summary |
| layout/ | the KLayout script of the drawn first stage and its picture |
| trim/ | the production trim procedure and the trim bench |
| signoff/ | the sign-off configurations (channel, and the drawn first stage), the copies of the locked limits, and the open items |
| tests/ | tests of the project's own measurements (cases/ holds inputs written here, faults/ the planted faults) |
| doc/ | design review, design failures, corner crossings, plots |
