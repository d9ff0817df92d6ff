* loop_stage2: loop gain of stage 2 inside the channel (Tian)
* Feeds the row stage2_stability. stage2_core with its loop broken between
* out and fb, driven by the first stage and loaded by the buffer and the
* sampler held in track; electrode at the input, bias cell at trim code 11.

.include benches/models.inc
.include build/netlist/lna_core.spice
.include build/netlist/stage2.spice
.include build/netlist/bias.spice
.include build/netlist/buffer.spice
.include spice/lna.spice
.include benches/electrode.inc
.include benches/sampler.inc
.param vdd=3.3

* the pseudo-resistor stacks run on picoamperes, as in every sign-off run
.options gmin=1e-15

Vdd vdd 0 {vdd}

* stage 2 as the channel's, its out and fb apart
.subckt stage2_open vdd vss in vcm ib out fb rst
x1 vdd vss in vcm ib out fb rst stage2_core
.ends stage2_open

* the channel, stage 2's loop open between lout and lfb
.subckt channel_open_stage2 vdd vss in vcm out rst t4 t3 t2 t1 t0 lout lfb
xlna   vdd vss in vcm ib_lna o1 rst lna
xs2    vdd vss o1 vcm ib_s2 lout lfb rst stage2_open
xbuf   vdd vss lout ib_buf out buffer
xbias  vdd vss t4 t3 t2 t1 t0 ib_lna ib_s2 ib_buf bias
.ends channel_open_stage2

xdut vdd 0 in vcm out rst t4 t3 t2 t1 t0 lout lfb channel_open_stage2
xsmp vdd 0 out vcm trk trkb hold holdb cs sampler

.include benches/loop.inc
.end
