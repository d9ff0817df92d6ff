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
| lna | spice/lna.spice over xschem/lna_core.sch | vdd vss in vcm ib out | cascoded current-mirror OTA with a PMOS input pair; C1 = 100 and C2 = 1 unit of 100 fF with a dummy ring; 6 replica-biased pseudo-resistor elements across C2 |
| stage2 | xschem/stage2.sch | vdd vss in vcm ib out | Miller two-stage OTA with an NMOS pair of the bias core's type and L; C3 = 10 and C4 = 1 unit of 48.7 fF; 8 replica-biased pseudo-resistor elements across C4 |
| bias | xschem/bias.sch | vdd vss t4 t3 t2 t1 t0 ib_lna ib_s2 ib_buf | NMOS beta multiplier, K = 4, on rppd, cascoded PMOS mirror, start-up; binary-weighted 5-bit DAC into a cascoded ib_s2 |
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
figure is from one run of `bash .ci/run` (so `signoff run signoff/channel.toml`) on a clean clone of
the commit that changed the bias core and stage 2 to L = 4 um, on the schematic netlists (no layout
is drawn yet); each CI run prints its own table in build/signoff/channel/spec/table.md. The upper
corner is after trim at 27 C and 3.3 V, over 3.0/3.3/3.6 V and 0/27/70 C at each process corner;
every other row is at trim code 11. The verdict of that run was SIGNOFF OPEN: the one failing item,
the model's agreement, is listed in signoff/pending.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| midband gain at 1 kHz | 59.5 to 60.5 dB | 60.04 dB (59.98 to 60.04) | ss_cold | met |
| upper corner after trim | 45 to 55 kHz | 46.47 kHz (46.47 to 52.75) | ss_cold process, 70 C, 3.0 V | met |
| upper corner at code 11 (stretch) | 45 to 55 kHz | 64.8 kHz (38.3 to 64.8) | ff_hot process, 0 C, 3.6 V | missed, stretch |
| lower corner | at most 200 Hz | 116 Hz (79 to 116) | ff_hot | met |
| lower corner band (stretch) | 70 to 140 Hz | 79 Hz | ss_cold | met |
| input-referred noise, 100 Hz to 50 kHz, electrode included | at most 12 uVrms | 5.90 uVrms (5.07 to 5.90) | ff_hot | met |
| noise (stretch) | at most 8 uVrms | 5.90 uVrms | ff_hot | met |
| THD, 0.5 mV peak at 1 kHz, held samples | at most 1 % | 0.068 % (0.046 to 0.068) | ss_cold | met |
| gain spread under mismatch, one sigma of 50 samples | at most 0.1 dB | 0.033 dB | tt | met |
| supply power | at most 150 uW | 130.7 uW | tt | met |
| sampled gain, whole channel, typical | 59.5 to 60.5 dB | 59.95 dB | tt | met |
| sampled gain, whole channel, every corner | 59.5 to 60.5 dB | 59.92 dB (59.92 to 59.95) | ff_hot | met |
| first stage's closed-loop pole, in the channel | at least 150 kHz | 832 kHz | ss_cold | met |
| first stage phase margin | at least 60 deg | 76.8 deg | ff_hot | met |
| stage 2 phase margin | at least 60 deg | 90.1 deg | ff_hot | met |
| buffer phase margin, 2 pF load | at least 60 deg | 70.7 deg | ff_hot | met |
| bias settling after a 10 us or 1 ms supply ramp | at most 100 us | 0.46 us | ss_cold, 10 us ramp | met |
| core current after start-up | at least 0.1 uA | 0.84 uA | ss_cold | met |
| model's upper corner against the transistors | at most 5 % | not built | | open |

The trim search chose code 11 at tt, 25 at ss_cold and 2 at ff_hot. After trim the corner moves by
about -4 % from 27 C to 70 C, +3 % to 0 C and +-2 % over 3.0 to 3.6 V. In the same run the buffer
settled each 0.5 V step on 2 pF to within 0.51 mV of its input at the end of the track phase
(settle_err_mv, function bench, ss_cold). Under mismatch at tt (the 50 samples of the gain spread
row) the untrimmed upper corner ranges from 46.6 to 53.9 kHz, which no row of the specification
bounds. The frequency response at tt
(doc/response.png) is from `signoff sim signoff/channel.toml ac --corner tt --samples 0` on the same
commit; `make sim` draws it again.

![Frequency response at tt](doc/response.png)

The lower corner's spread under mismatch is recorded outside CI by `make mismatch`: 100 samples of
the ac bench at tt and at ff_hot with seed 1, summarised in build/mismatch/summary.md. The table
below is from that run on the commit that sized the first stage's pseudo-resistor references for
matching (schematic netlists). Before that sizing, 16 samples spread the corner from 51 to 191 Hz at
tt (sigma 37 % of the mean) and from 67 to 220 Hz at ff_hot.

| Corner | Mean | Sigma | Sigma/mean | Min | Max | Mean + 3 sigma | Gain sigma |
|---|---|---|---|---|---|---|---|
| tt | 98.2 Hz | 10.5 Hz | 10.7 % | 71.5 Hz | 125.6 Hz | 129.8 Hz | 0.023 dB |
| ff_hot | 106.4 Hz | 10.0 Hz | 9.4 % | 80.9 Hz | 132.0 Hz | 136.5 Hz | 0.024 dB |

### 3.1 CPU time

Each bench's time is given below, one run each at tt and at ss_cold, from `signoff sim
signoff/channel.toml BENCH --corner tt` (and `--corner ss_cold`) with `-j 2` on a machine shared
with other jobs; the trim bench's figure is a whole point (a search of 5 .ac runs at 27 C and 3.3 V
and 2 at the point), measured over the 9 points at tt and at one point each at ss_cold and ff_hot.
ngspice runs single-threaded and these runs were CPU-bound (elapsed and user time agree within 1 %),
so the seconds are CPU seconds. The CI total counts every corner, the mismatch samples and the
planted fault.

| Bench | Runs in CI | Seconds a run, tt / ss_cold | CI total, CPU minutes |
|---|---|---|---|
| ac | 3 corners + 50 mismatch samples | 9 / 11 | 8.1 |
| trim | 27 points of 7 .ac runs | 65 / 69 (ff_hot 58) | 28.8 |
| noise | 3 | 17 / 17 | 0.9 |
| thd | 3 | 17 / 15 (3 ms, sampler in track) | 0.8 |
| function | 3 | 227 / 272 (4 ms in track, 1.05 ms clocked) | 12.5 |
| power | 1 | 69 (250 us clocked) | 1.2 |
| startup | 6 | 14 / 17 (10 us ramp), 53 / 51 (1 ms ramp) | 3.4 |
| dac | 3 | 27 / 28 | 1.4 |
| fault trim_bits_reversed (dac) | 3 | 27 / 28 | 1.4 |
| loop_lna, loop_stage2, loop_buffer | 3 each | 22, 25, 20 / 30, 32, 29 | 3.9 |
| loop_lna in signoff/lna.toml | 3 | 22 / 30 (schematic) | 1.3 |

The benches come to about 64 CPU minutes on this machine, before DRC, LVS and extraction of the
drawn first stage. The trim bench is nearly half of it, and about 7 s of each of its .ac runs is
the operating point's gmin stepping (4,400 Newton iterations at tt), not the sweep. A clocked
5 us period costs about 150 time points of a circuit of 2,538 equations, so the function bench
clocks only for its last signal period.

## 4. Tools

The project needs these tools on the machine:

- `signoff`, the project's sign-off command (`signoff help`). Its last line is the verdict,
  and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that every failing item is
  listed in signoff/pending.
- ngspice 45 with OSDI, xschem, and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
- Python 3 with numpy and pytest; matplotlib for the plots of `make sim`.

## 5. Commands

```
make sim        # the channel at the typical corner: table of figures and doc/response.png
make check      # what CI runs: netlists, tests, then signoff run on each configuration in signoff/
make mismatch   # outside CI: 100 mismatch samples of the ac bench at tt and ff_hot
make crossings  # outside CI: each block's shortest bench at the corner crossings, overload steps
```

`make netlist` writes the leaf cells' netlists from xschem into build/netlist/. One bench at one
corner runs with `signoff sim signoff/channel.toml BENCH --corner tt --samples 0`.

## 6. Open items

Every open item is listed in signoff/pending, which CI prints: the Verilog-A model and its
agreement row, the drawn first stage, the planted faults, the crossing runs and the datasheet.

## 7. Repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells and their sub-schematics and symbols |
| spice/ | the channel, above the leaves |
| benches/ | ngspice decks, one per figure, and their shared parts (electrode, sampler, fixture) |
| trim/ | the production trim procedure and the trim bench |
| signoff/ | the sign-off configuration, the copy of the locked limits, and the open items |
| tests/ | tests of the project's own measurements (cases/ holds inputs written here) |
| doc/ | design review, design failures, plots |
