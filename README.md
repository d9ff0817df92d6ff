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
| lna | xschem/lna.sch | vdd vss in vcm ib out | cascoded current-mirror OTA with a PMOS input pair; C1 = 100 and C2 = 1 unit of 100 fF with a dummy ring; 6 replica-biased pseudo-resistor elements across C2 |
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

<!-- results -->

## 4. Tools

The project needs these tools on the machine:

- `signoff`, the project's sign-off command (`signoff help`). Its last line is the verdict,
  and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that every failing item is
  listed in signoff/pending.
- ngspice 45 with OSDI, xschem, and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
- Python 3 with numpy and pytest; matplotlib for the plots of `make sim`.

## 5. Commands

```
make sim      # the channel at the typical corner: table of figures and doc/response.png
make check    # what CI runs: netlists, tests, then signoff run on each configuration in signoff/
```

`make netlist` writes the leaf cells' netlists from xschem into build/netlist/. One bench at one
corner runs with `signoff sim signoff/channel.toml BENCH --corner tt --samples 0`.

## 6. Repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells and their sub-schematics and symbols |
| spice/ | the channel, above the leaves |
| benches/ | ngspice decks, one per figure, and their shared parts (electrode, sampler, fixture) |
| trim/ | the production trim procedure and the trim bench |
| signoff/ | the sign-off configuration, the copy of the locked limits, and the open items |
| tests/ | tests of the project's own measurements (cases/ holds inputs written here) |
| doc/ | design review, design failures, plots |
