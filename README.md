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

A pin rst puts the channel in settle mode, for power-up and for blanking in an
array: while it is high a switch across each stage's feedback capacitor holds
the high-pass states at rest, and on release the channel is in band. The first
stage's input pair has its n-well on its own source, with the tail current
filtered far below the band, so that neither vdd nor the well's bias reaches
the summing node: the channel rejects its supply by 60 dB.

The datasheet ("Recording channel for a CMOS microelectrode array", in doc/)
describes the channel in full: blocks and pins, operating conditions, the
electrode model, every result at every corner with its run, mismatch and corner
crossings, power-up and overload, supply rejection, the production trim
procedure, the Verilog-A model and the layout of the drawn first stage. There is
no logic in the channel: the trim word is a set of static pins, so there is no
logic bench, digital flow or logic fault.

## 1. Results

The table gives the worst figure of each row of the specification over the three corners
(tt: 3.3 V, 27 C; ss_cold: ss, 3.0 V, 0 C, rppd and cmim wcs; ff_hot: ff, 3.6 V, 70 C, bcs),
and the project's rows beside them. Every figure is from one run of `bash .ci/run` on a clean
clone of commit 0385f73 with an empty HOME and Debian's python3 first on PATH, so `signoff run`
on signoff/channel.toml and signoff/lna.toml: lna ended **SIGNOFF PASS**, and channel **SIGNOFF
OPEN**, with the open items of section 5 and no binding row among them. In every channel row
the first stage is its drawn layout, extracted by Magic (capacitance only), and stage 2, the
bias cell and the buffer are their schematics, so signoff words each channel row "on the
schematic". The model's rows compare the Verilog-A model (from block runs) with the
transistors. The upper corner is after trim at 27 C and 3.3 V, over 3.0/3.3/3.6 V and 0/27/70 C
at each process corner; every other row is at trim code 11. Each CI run prints its own tables in
build/signoff/NAME/spec/table.md, and the figures at every corner are in the datasheet,
section 5. The commits after 0385f73 change documents and the datasheet's records, move the
overload row's list of attempts, which signoff reads as file names, into a comment and
signoff/pending, and give the startup bench the overload bench's abstol and chgtol. The same CI
run on a clean clone of 8444202, which holds all of these, ended the same way with the same
figures, but for the bias settling at ss_cold after the 10 us ramp (0.56 us against 0.55), in
4,503 s of user time and 14.3 minutes on 8 cores.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| midband gain at 1 kHz | 59.5 to 60.5 dB | 59.98 dB (59.98 to 60.01) | ff_hot | transistors | met |
| upper corner after trim | 45 to 55 kHz | 46.12 kHz (46.12 to 52.85) | ss_cold process, 70 C, 3.0 V | transistors | met |
| upper corner at code 11 (stretch) | 45 to 55 kHz | 64.45 kHz (37.96 to 64.45) | ff_hot process, 0 C, 3.6 V | transistors | missed, stretch |
| lower corner | at most 200 Hz | 90.8 Hz (81.2 to 90.8) | ff_hot | transistors | met |
| lower corner band (stretch) | 70 to 140 Hz | 81.2 Hz | ss_cold | transistors | met |
| input-referred noise, 100 Hz to 50 kHz, electrode included | at most 12 uVrms | 5.49 uVrms (4.89 to 5.49) | ff_hot | transistors, .noise | met |
| noise (stretch) | at most 8 uVrms | 5.49 uVrms | ff_hot | transistors, .noise | met |
| THD, 0.5 mV peak at 1 kHz, output with the sampler in track | at most 1 % | 0.052 % (0.044 to 0.052) | ss_cold | transistors | met |
| gain spread under mismatch, one sigma of 50 samples | at most 0.1 dB | 0.018 dB | tt | transistors | met |
| supply power | at most 150 uW | 133.1 uW | tt | transistors | met |
| sampled gain, whole channel, typical | 59.5 to 60.5 dB | 59.97 dB | tt | transistors | met |
| sampled gain, whole channel, every corner | 59.5 to 60.5 dB | 59.95 dB (59.95 to 59.97) | ff_hot | transistors | met |
| first stage's closed-loop pole, in the channel | at least 150 kHz | 484 kHz | ss_cold | transistors | met |
| first stage phase margin, in the channel | at least 60 deg | 73.5 deg | ff_hot | transistors | met |
| first stage phase margin, signoff/lna.toml | at least 60 deg | 73.4 deg | ff_hot | transistors | met |
| stage 2 phase margin | at least 60 deg | 97.4 deg | ff_hot | transistors | met |
| buffer phase margin, 2 pF load | at least 60 deg | 69.0 deg | ff_hot | transistors | met |
| bias settling after a 10 us or 1 ms supply ramp | at most 100 us | 0.56 us | ss_cold, 10 us ramp | transistors | met |
| core current after start-up | at least 0.1 uA | 0.84 uA | ss_cold | transistors | met |
| model's upper corner against the transistors | at most 5 % | 2.33 % (0.52 to 2.33) | ff_hot | model and transistors | met |
| model's corner at code 0 (project row) | at most 50 kHz | 45.5 kHz | ff_hot | model | met |
| model's corner at code 31 (project row) | at least 50 kHz | 53.3 kHz | ss_cold | model | met |
| supply rejection, 1 kHz and 50 kHz (project row) | at least 50 dB | 59.91 dB (59.91 to 60.49) | ss_cold, 50 kHz | transistors | met |
| output step at the release of rst (project row) | at most 50 mV | 21.0 mV (2.7 to 21.0) | ff_hot | transistors | met |
| output within 10 mV of rest after power-up in settle mode (project row) | at most 5 ms | more than 6 ms: 13.0 to 54.9 mV off at 6 ms | every corner | transistors | open |
| output within 10 mV of rest after a 1 V step, rst pulsed (project row) | at most 5 ms | more than 5.2 ms | every corner | transistors | open, out of reach |

The project's rows on the trim DAC (dac bench, ib_s2 at every code) were met at every corner in
the same run: code 0 gives 0.560 and code 31 gives 1.799 times the code-11 current (rows 0.53 to
0.57 and 1.78 to 1.82), every step lies between 0.885 and 1.12 of the nominal LSB (rows 0.5 to
1.5; the widest at ss_cold), and the codes are monotonic. The trim search chose code 12 at tt, 26 at ss_cold
and 2 at ff_hot. The drawn first stage is 520 by 167 um (86,747 um2, lna_core.area_um2 in the
same run). Four planted faults, each a patch that
CI applies to a copy, were caught in the same run: the trim bits wired in reverse order (dac
rows), stage 2's Miller capacitor drawn at twice its area (the model's corner at code 31),
stage 2's settle switch drawn 6 um wide (settle_release) and the input pair's n-well tied back
to vdd (LVS of the drawn first stage). A fifth, stage 2's settle switch gated by the complement
of rst, is a listed miss: the benches' settled operating point relies on that switch and is
lost at tt under the patch, so the noise row errors there rather than failing.

The settle mode does not yet bring the channel up within 5 ms: the output comes within 10 mV of
rest 113 ms after a supply ramp at tt (2.1 s without the mode), since the ramp leaves stage 2's
pseudo-resistor bias and stack nodes far off their working levels (datasheet, section 7; Design
failures, Channel, notes 14 to 17). After a 1 V electrode step the electrode's own relaxation
leaves 48 to 60 mV at the output 5 ms later, whatever the channel does (Channel, note 15). A
50 kHz tone of full-scale amplitude moves the output's mean by 116 mV, which the first stage's
stack rectifies (First stage, note 15). vcm is the input pair's reference input, so the array
must keep it quiet: its rejection is about 0 dB by nature (datasheet, section 8).

## 2. CPU time

The table gives each bench's elapsed seconds a run in a clean-clone CI run of commit 32df102
(the same circuits and benches as this commit's, whose only changes after it are a planted
fault and the power-up bench's operating point), from its run folder's file times. The runs
shared 8 cores, eight at a time, so these are close to CPU seconds, except for trim (below). The
whole `bash .ci/run` took 4,429 s of user time (73.8 CPU minutes, the tools and tests included)
and 14.8 minutes on 8 cores. ngspice runs single-threaded. Every bench that solves an
operating point solves it twice, in settle mode and then released, which costs 5 to 7 seconds
a run over the starting guesses that it replaced.

| Bench | Runs in CI | Seconds a run | CI total, CPU minutes |
|---|---|---|---|
| ac | 3 corners + 50 mismatch samples | 11 (8.3 to 27) | 10.2 |
| trim | 27 points; the settled state and one search at 27 C and 3.3 V a process corner, and 2 to 6 runs at each point | see below | about 5 |
| noise | 3 | 10.7 | 0.5 |
| thd | 3 | 22 (3 ms, sampler in track) | 1.1 |
| function | 3 | 427 (394 to 447; 4 ms in track, 1.05 ms clocked) | 21.1 |
| power | 1 | 101 (250 us clocked) | 1.7 |
| startup | 6 | 25 to 107 | 6.5 |
| dac | 3 | 89 (87 to 91) | 4.5 |
| loop_lna, loop_stage2, loop_buffer | 3 each | 11.8, 12.9, 12.1 | 1.8 |
| psrr | 3 | 17.6 (12.8 to 19.6) | 0.8 |
| powerup | 3 | 42 (6 ms from a supply ramp) | 2.1 |
| settle_release | 3 | 15.6 | 0.8 |
| overload_settle | 3 | 41 (5.2 ms) | 2.1 |
| model (block runs, fit, model, channel at 3 codes and on its supply) | 3 | 51 | 2.6 |
| faults: trim_bits_reversed (dac), miller_doubled (model), settle_switch_on_rstb (noise) | 3 each | as their benches | about 9.7 |
| fault settle_switch_ten_wide (settle_release), added after that run | 3 | as its bench | about 0.8 |
| signoff/lna.toml: DRC, LVS, extraction, loop_lna at 3 corners, fault | 3 loop_lna | DRC 14, LVS 6, extraction 6, loop_lna about 8, fault 10 | about 1 |

The trim bench's points of one process corner share its runs at 27 C and 3.3 V and wait for the
point that makes them, so their folder times (13.5 minutes in all) count that wait and are no
measure of CPU time. Its figure is the user time of the trim bench alone at ff_hot, 9 points
with 2 jobs, 105.8 s (`signoff sim signoff/channel.toml trim --corner ff_hot --samples 0 -j 2`,
first stage as its schematic), times three corners. The whole CI took 73.8 CPU minutes of user
time. A machine half as fast with 2 cores needs about 148 CPU minutes, 74 minutes of wall time,
within CI's 120; on 8 cores about 30 minutes.

## 3. Tools

The project needs these tools on the machine:

- `signoff`, the project's sign-off command (`signoff help`). Its last line is the verdict,
  and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that every failing item is
  listed in signoff/pending.
- ngspice 45 with OSDI, OpenVAF (`openvaf`, which compiles model/channel.va; CI stops where it
  is missing), xschem, and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
- KLayout with Python (the layout script and its picture), and Magic and netgen, which signoff
  runs for extraction and LVS.
- Python 3 with venv (Debian's python3-venv). `make venv` installs numpy, pytest and matplotlib
  into a virtual environment under build/, and every target puts it first on PATH, so that
  signoff's `python3` post scripts and command benches use it too; a stock python, which
  refuses pip, is enough.

## 4. Commands

The test command that CI runs is `make check`; `bash .ci/run` installs what it needs (apt's
make and python3-venv where missing, then `make venv`) and calls it.

```
make check       # what CI runs: netlists, layout, tests, then signoff run on each configuration in signoff/
make sim         # the channel at tt, each bench once, no mismatch: table (build/sim/spec/table.md) and doc/response.png
make layout      # the drawn first stage: build/layout/lna_core.gds
make datasheet   # outside CI: the datasheet's records and plots (psrr, noise density, the corner at every code)
make records     # outside CI: the model's records (corner at every code, noise spectrum, THD against amplitude)
make settle      # outside CI: the trim procedure's waits after power-up and after a code change
make trim PART=tests/cases/trim/typical   # one part's trim from its recorded sweeps
make mismatch    # outside CI: 100 mismatch samples of the ac bench at tt and ff_hot, seeds 1 and 7, and at ss_cold_bcs
make crossings   # outside CI: each block's shortest bench at 19 corner crossings (sf, fs), overload steps
make venv        # numpy, pytest and matplotlib in build/venv (every target that runs python needs it)
make logic_smoke # the tile logic's Icarus smoke test (hand-run, not the locked logic bench)
make logic_synth # the tile logic through Yosys (read_slang): cell count, no latch
make tile_blocks # outside CI: the tile bias, power-on reset and level shifter benches at tt, and their plots
make settle_op   # after a change to any cell (make netlist does it too): the settle solve's node list (benches/settle_op.inc)
```

The production trim is `python3 -m trim`, driving a tester or replaying its recorded sweeps
(datasheet, section 9). One bench at one corner runs with
`signoff sim signoff/channel.toml BENCH --corner tt --samples 0`.

Every bench that solves an operating point of the channel solves it first in settle mode (rst
high: each stage's feedback capacitor shorted), carries each node's voltage into the netlist as
a nodeset, releases rst, and converges by Newton from there (benches/settle_op.inc, written from
the netlists by benches/settle_op.py, and included by the fixture and the loop benches). There
are no starting guesses tuned to corners, and ngspice's transient fallback is turned off, so an
operating point that is not found stops the run with an error instead of giving a power-up
snapshot.

## 5. Open items

Every open item is listed in signoff/pending, which CI prints, so `signoff run` on
signoff/channel.toml ends in SIGNOFF OPEN. No binding row of the specification is open. Two of
the project's settle-mode rows are unmet (datasheet, section 7): powerup, since stage 2's
pseudo-resistor bias takes about 113 ms to recover from a supply ramp, not 5 ms; and
overload_settle, out of reach with this electrode, whose own relaxation after a 1 V step leaves
48 to 60 mV at the output 5 ms later. The drawn stage 2, bias cell and buffer are not built
yet, and are listed under keys with no colon. The 4 x 4 tile (section 7) has every block built
and its blocks' rows met, but the whole tile does not run yet: its function, crosstalk and power
rows, the logic's locked bench, reset test and flow, and the project rows por_safe and
stim_recovery are open in signoff/pending.

## 6. Repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells and their sub-schematics and symbols |
| spice/ | the channel, the tile's unit and the tile, above the leaves |
| rtl/ | the tile logic (SystemVerilog) |
| benches/ | ngspice decks, one per figure, their shared parts (electrode, sampler, fixture, trim pins, loop injection), the model bench, and the configurations of the records outside CI (crossings, settle, datasheet) |
| model/ | the Verilog-A model of the channel and the script of its records |
| layout/ | the KLayout script of the drawn first stage |
| trim/ | the production trim procedure (`python3 -m trim`) and the trim bench, its simulated tester |
| signoff/ | the sign-off configurations (channel, and the drawn first stage), the copies of the locked limits (those of the blocks still to be drawn and of the tile too), and the open items |
| tests/ | tests of the project's own measurements and of the trim procedure (cases/ holds inputs written here, faults/ the planted faults) |
| doc/ | datasheet, design review, design failures, corner crossings, model records, plots |

## 7. The 4 x 4 tile (first cut, not working as a whole yet)

The tile puts sixteen channels under one bath with a stimulation unit at each electrode, reads
them through a row multiplexer onto four column lines and column buffers, and holds them safe
at power-up: the plan is in the architecture, "The channel in its array", part B. Every block
is built from transistors and works at typical on its own; the whole tile does not yet run
(below), so tile_function_tt, its proof, is open.

```
 e0..e15 (one bath, held at vdd/2 by its reference electrode)          stim (off-tile DAC, 1 kohm)
   |                                                                      |
 [unit k = row k/4, column k%4] x16  (spice/unit.spice)                  |
   channel --o-- rx[r] TG --+-- column line c (0.24 pF) --[colbuf c]-- col c --> column ADC (2 pF)
   stim: class-AB buffer, tx TG to e, senses e   |  col_rst TG to vcmr in each slot's first period
   vcm and stim tapped through 1 kohm of rppd    |
 [tbias: beta multiplier on rppd, 20 x 1 uA]  [por: safe for 141 us at tt]  [ls/lsh x 133]
 [tile_ctrl: rtl/tile_ctrl.sv at 1.2 V, through d_cosim in Icarus: serial port, row scan at
  6.4 MHz (a slot of 1.25 us, each channel every 5 us), stimulation and blanking, reset hold]
```

| File | What it is |
|---|---|
| xschem/stim.sch, stim_core.sch | stimulation unit: class-AB unity-gain buffer, complementary input pairs, tx switch inside the loop, a feedback selector (electrode side while tx is closed, own output while open), zero current when disabled |
| xschem/colbuf.sch, colbuf_core.sch | column buffer: class-AB unity-gain into the column ADC's switch and 2 pF |
| xschem/tbias.sch | tile bias: beta multiplier (K = 4) on 205 kohm of rppd, start-up, 20 PMOS outputs of 1 uA |
| xschem/por.sch | power-on reset: vdd and vddd detectors, 1.7 nA into 0.26 pF, safe high for 141 us at tt after both supplies are up |
| xschem/ls.sch, lsh.sch | 1.2 V to 3.3 V level shifters, forced low (ls) or high (lsh) by safe |
| rtl/tile_ctrl.sv, spice/tile_ctrl.spice | the tile logic and its d_cosim wrapper (doc/tile_ctrl.rst) |
| spice/unit.spice, spice/tile.spice | one unit; the tile (written by spice/tile_gen.py) |
| signoff/tile.toml | the tile's configuration, with the locked signoff/tile.limits.toml |

Results of the blocks, each on its schematic, from `signoff sim signoff/tile.toml BENCH --corner C`
(tt, ss_cold, ff_hot; the block datasheets doc/tile/stim_colbuf.rst and doc/tile_blocks.rst give
every figure):

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| stim_function_tt, stim_function: 1 V step settled to 8 mV at the electrode | at most 8.3 us | 2.92 | 3.88 | 2.58 | met |
| stim_stability: loop into the electrode and the channel's input | at least 60 deg | 70.9 | 71.6 | 71.5 | met |
| stim_peak (project): drive into 1 kohm at vcm +- 1 V | at least 0.3 mA | 1.00 | 0.84 | 1.00 | met |
| stim_iq, stim_iq_off (project): quiescent enabled, disabled, at ib = 1 uA | 3 uA, 10 nA | 2.68, 0.12 nA | 2.55, 0.11 nA | 2.85, 0.33 nA | met at ib = 1 uA; stim_iq failing at ff_hot from the tile bias |
| colbuf_stability: loop into the ADC's switch and 2 pF, ib from the tile bias | at least 60 deg | 77.8 | 80.0 | 68.9 | met |
| colbuf_gbw (project) | at least 3 MHz | 3.83 | 3.13 | 4.54 | met |
| colbuf_settle (project): sampled error at the slot's end | at most 3.9 mV | 0.95 | 0.62 | 1.31 | met |
| colbuf_power (project) | at most 40 uW | 27.8 | 21.2 | 38.2 | met |
| tbias_startup_time (10 us ramp; 1 ms ramp settles within it) | at most 100 us | 6.9 | 9.6 | 3.8 | met |
| tbias_startup_current | at least 0.1 uA | 0.514 | 0.421 | 0.662 | met |
| ls_delay (project) | at most 20 ns | 2.15 | 2.70 | 1.97 | met |
| por_delay (project), after both supplies | 100 to 1000 us | 141.5 | 165.2 | 125.2 | met |
| ls_safe (project): a shifter off its safe level before release, both supply orders | 0 | 0 | 0 | 0 | met |
| tile_function_tt, tile_function, tile_crosstalk, tile_power | 0.5 dB, -60 dB, 2.6 mW | no figure | no figure | no figure | open |

The stimulation figures are from its first cut's runs, the column buffer's from its benches
with ib from the tile bias, the power-on reset's from its 0.26 pF timer. The logic, through d_cosim with 20 fF on each output (`ctrl_cosim` at
tt): safe outputs at the operating point and during reset, no two rows on at once, slot
1.25 us, rst held 110.2 us after reset, tx 20.0 us after en and held 100.16 us, a trim word
written and read back; 760 generic cells and 217 flip-flops in Yosys, no latch
(`make logic_synth`), 0 failures in the Icarus smoke test (`make logic_smoke`).

Why the whole tile does not run yet (Design failures, Tile, notes 1 and 2): sixteen channels on
one vcm node made ngspice's KLU solver need about 19 Newton iterations a time point; each unit
now taps vcm through its own 1 kohm, and sixteen channels with their readout switches, column
lines and clocked samplers then ran 10 us in 1.5 CPU-s a microsecond after a 100 s operating
point. With the stimulation units, column buffers, tile bias, power-on reset, level shifters
and logic added, no operating point is found, and a power-up from zero stops in the ramp with
"timestep too small" at vcm. Taking the stimulation units, the column buffers and tile bias, or
the real level shifters out one at a time did not cure it; taking the power-on reset out did
(the tile then converged in 104 s), so its DC state is what the solver cannot find. The tile's bench
(benches/tile/tile.sp, written by benches/tile/tile_gen.py; post benches/tile/tile_post.py)
runs in CI and fails at each corner; its rows stand in signoff/pending.

CPU time of the tile's configuration (signoff/tile.toml), from the run folders' file times of a
whole `signoff run signoff/tile.toml` on this machine before commit 96f8317 (the runs shared 8
cores): stim 56 to 79 s a corner, loop_stim 46 to 97 s, por_ls 13 s, ls 5 s, tbias_startup 2 to
7 s a ramp; colbuf 6.9 s and loop_colbuf 1.7 s of user time at tt since they take the tile bias
(one hand run of each signoff deck): about 10 CPU minutes for the blocks at three corners.
The tile's bench, which finds no operating point, stops after 66 s at tt (`signoff sim
signoff/tile.toml tile --corner tt`): Newton from its nodesets, then 10 us of transient operating
point; with gmin and source stepping it had spent more than 22 CPU minutes a corner in a clean-clone
CI run without an end (Design failures, Tile, note 15). The clean-clone CI run of 96f8317 took
14.2 minutes on 8 cores in all, with the tile's bench stopping at once there (Design failures,
Tile, note 13). A clean-clone CI run of e7376e0 (empty HOME, env -i, Debian's /usr/bin first on
PATH) exited 0 in 32.6 minutes on 8 cores and 170.8 CPU minutes of user time; by signoff's group
times, the channel's configuration took 1,103 s of spec and 358 s of faults, lna 95 s and the
tile 389 s. The whole tile's run, when it
starts, is budgeted from a run of sixteen channels with their readout switches, column lines and
clocked samplers: about 100 s of operating point and 1.5 CPU-s a microsecond, so the bench's
180 us would take about 7 CPU minutes a corner.
