tile_ctrl: the tile logic
=========================

Synthesisable SystemVerilog (``rtl/tile_ctrl.sv``) for the kit's 1.2 V
standard cells, one clock domain ``clk`` at 6.4 MHz; in ngspice it runs through
d_cosim and Icarus (``spice/tile_ctrl.spice``). First cut: the locked logic
bench, reset test and OpenROAD flow come later.

Pins
----

================  ======  =====================================================
pin               dir     function
================  ======  =====================================================
clk               in      6.4 MHz; in ngspice a digital node (see below)
rst_n             in      asynchronous reset, low active; released through two
                          flops
sclk, sdi, cs_n   in      serial port, sclk at most clk/4; two-flop synchronised
stim_go           in      stimulation request; two-flop synchronised
sdo               out     serial read data
sample            out     1 in a slot's last clk period (scan on)
row[1:0]          out     the slot's row (0 with the scan off)
rx[3:0]           out     row switches, at most one high
col_rst           out     column lines to vcmr
rst[15:0]         out     the channels' settle pins, all together
en[15:0]          out     stimulation buffers on
tx[15:0]          out     stimulation switches closed
trim[79:0]        out     trim[5i+4:5i] is channel i's trim word
================  ======  =====================================================

Every output is a flop. Safe states (reset): rst all 1, col_rst 1, trim 11,
every other output 0.

Serial port and registers
-------------------------

16-bit frames while cs_n is low, MSB first, sdi sampled on sclk's rising edge:
read/write bit (1 = write), 7-bit address, 8-bit data. On a read, sdo changes
2 to 3 clk periods after sclk's rising edges 8 to 15, and the master samples
data bits 7 to 0 on rising edges 9 to 16 (at least one clk period of setup at
sclk = clk/4). A write acts on the 16th rising edge.

=========  ===================================================  =====
address    register                                             reset
=========  ===================================================  =====
0x00-0x0F  trim[i], bits 4:0                                    11
0x10       stim_mask[7:0]                                       0
0x11       stim_mask[15:8]                                      0
0x12       blank_len, in slots                                  80
0x13       ctrl, bit 0: scan on (taken at the next slot)        0
=========  ===================================================  =====

Timing
------

- Slot: 8 clk periods, 1.25 us. Period 0: every rx 0, col_rst 1; periods 1-7:
  rx[row] 1, col_rst 0; sample 1 in period 7; rows 0, 1, 2, 3 in turn (5 us a
  channel). One rx falls a full clk period (156 ns) before the next rises;
  col_rst and rx change on the same clk edge.
- stim_go rising: en of the masked units 2-3 clk periods later (390 ns); tx
  128 clk periods (16 slots, 20 us) after en; once tx is on and stim_go is low,
  tx holds 640 clk periods (80 slots, 100 us), then tx and en fall together.
- rst: 1 from stim_go rising until blank_len slots after tx rises, and for 88
  slots (110 us) after the synchronised release of rst_n.

Figures (``signoff sim signoff/tile.toml ctrl_cosim --corner tt``, the outputs
on 20 fF): op_unsafe 0, reset_unsafe 0, rst_hold_us 110.17, rx_overlap 0,
rx_gap_ns 156.25, rx_closed_ns 1093.8, col_rst_ns 156.25, slot_us 1.25,
row_period_us 5, row_errors 0, go_to_en_ns 389.8, en_to_tx_us 20.0,
tx_on_us 100.16, en_units 33 (units 0 and 5), trim5_read 29, trim5_pins 29.
Icarus alone: ``make logic_smoke`` (smoke.failures 0). Yosys:
``make logic_synth``, no latch and no logic loop; 760 generic cells with 217
flip-flops, 867 cells and 16,700 um2 mapped on the typical 1.2 V library.

In ngspice
----------

- ``make netlist`` builds ``build/cosim/tile_ctrl.vvp`` (Icarus, from
  ``spice/tile_ctrl_cosim.sv`` and ``rtl/tile_ctrl.sv``). The wrapper sets the
  time unit (the shim steps Icarus in it) and splits the outputs into ports of
  at most 32 bits: the shim carries a port in one 32-bit word, and a 40-bit
  port came out on the wrong bits. Icarus keeps the ports' declared order,
  each port MSB first.
- The subcircuit ``tile_ctrl`` (pins ``vddd vss clk rst_n sclk sdi cs_n
  stim_go sdo sample row1 row0 rx0..rx3 col_rst rst0..rst15 en0..en15
  tx0..tx15 t4_0 t3_0 t2_0 t1_0 t0_0 ... t0_15``) includes the d_cosim
  instance and its bridges. ``clk`` is a digital node: a subcircuit pin passes
  it as it passes an analog one. Drive it with ``aclk 0 clk tile_ctrl_clk``
  (a d_osc at 6.4 MHz defined in the file). A voltage source on ``clk`` is
  accepted without a word and makes an analog node of the same name: the
  logic then never sees a clock.
- ``$ROOT`` is replaced in included files as in the deck (signoff reads every
  project file that a deck includes into the deck), and signoff links the
  object into the run's folder, since ngspice lowers the case of a path in
  sim_args. A deck run by hand needs ``$ROOT`` replaced.
- At the operating point d_cosim's outputs are all 0 (strong) whatever the
  logic holds: Icarus reaches its reset values only at the first time step.
  The wrapper sends each output XOR its reset value, and the bridges of the
  outputs whose safe level is 1 invert it back (``~`` on the bridge's input),
  so the operating point is the safe state and nothing moves at the first step.
  dac_bridge drives an unknown at out_undef (by default halfway between its
  levels): set here to the output's safe level.
- Inputs cross at vddd/2 with one threshold: with two (in_low < in_high), the
  bridge passes an unknown between them, Icarus takes 0-x-1 as two rising
  edges, and an analog clock ran the logic at twice its rate.
- One analysis a run: Icarus runs once in an ngspice process ("This VVP
  simulation has already run"); op then tran leaves d_cosim with no ports.
- ngspice lowers trtol to 1 in any circuit with XSPICE devices ("Reducing
  trtol to 1 for xspice 'A' devices"); ``.options xtrtol=7`` keeps 7.

Cost
----

ctrl_cosim, maximum step 1 us (no analog circuit but the 20 fF loads): 7184
time points and about 1.0 CPU-s at 100 us, 14,580 points and 1.5 to 2.0 CPU-s
at 200 us (0.10 to 0.14 ms a point). A digital clock adds no time point (d_osc
and d_source alike: 5525 points in 60 us; a PULSE clock through adc_bridge:
19,099). What costs is each instant at which an output changes: d_cosim cuts
the step back to it (about 1,500 rejected points in 200 us), dac_bridge sets
breakpoints at its ramp's ends, and ngspice regrows the step from picoseconds:
about 30 points an instant, three instants a slot while the scan runs (74
points a microsecond; with the scan off, 171 points from 100 to 200 us).
Variants (200 us): maximum step 100 ns 15,470; 10 us 12,605; 1 ns ramps
15,870; d_cosim delay 1 ns 15,098; xtrtol=7 12,688. So in the tile: keep the
clock digital, keep serial traffic out of the measured windows (each PWL
corner of sclk or sdi is a breakpoint), and expect about 30 time points for
each of the scan's 480 output instants in 200 us.
