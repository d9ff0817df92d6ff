* loop_buffer: loop gain of the buffer inside the channel (Tian)
* Feeds the row buffer_stability. buffer_core with its loop broken between
* out and fb, driven by stage 2 and loaded by the sampler held in track (2 pF);
* electrode at the input, bias cell at trim code 11.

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

* the buffer as the channel's, its out and fb apart
.subckt buffer_open vdd vss in ib out fb
x1 vdd vss in ib out fb buffer_core
.ends buffer_open

* the channel, the buffer's loop open between lout and lfb
.subckt channel_open_buffer vdd vss in vcm rst t4 t3 t2 t1 t0 lout lfb
xlna   vdd vss in vcm ib_lna o1 rst lna
xs2    vdd vss o1 vcm ib_s2 o2 rst stage2
xbuf   vdd vss o2 ib_buf lout lfb buffer_open
xbias  vdd vss t4 t3 t2 t1 t0 ib_lna ib_s2 ib_buf bias
.ends channel_open_buffer

xdut vdd 0 in vcm rst t4 t3 t2 t1 t0 lout lfb channel_open_buffer
xsmp vdd 0 lout vcm trk trkb hold holdb cs sampler

.include benches/loop.inc
.end
