* loop_lna: loop gain of the first stage inside the channel (Tian)
* Feeds the row lna_stability, in the channel's configuration and in the drawn
* first stage's. lna_core with its loop broken between out and fb, loaded by
* stage 2, which drives the buffer and the sampler held in track; electrode at
* the input, bias cell at trim code 11.

.include benches/models.inc
.include build/netlist/lna_core.spice
.include build/netlist/stage2.spice
.include build/netlist/bias.spice
.include build/netlist/buffer.spice
.include benches/electrode.inc
.include benches/sampler.inc
.param vdd=3.3

* the pseudo-resistor stacks run on picoamperes, as in every sign-off run
.options gmin=1e-15

Vdd vdd 0 {vdd}

* the first stage as the channel's lna, its out and fb apart
.subckt lna_open vdd vss in vcm ib out fb rst
x1 vdd vss in vcm ib out fb rst lna_core
.ends lna_open

* the channel, first stage's loop open between lout and lfb
.subckt channel_open_lna vdd vss in vcm out rst t4 t3 t2 t1 t0 lout lfb
xlna   vdd vss in vcm ib_lna lout lfb rst lna_open
xs2    vdd vss lout vcm ib_s2 o2 rst stage2
xbuf   vdd vss o2 ib_buf out buffer
xbias  vdd vss t4 t3 t2 t1 t0 ib_lna ib_s2 ib_buf bias
.ends channel_open_lna

xdut vdd 0 in vcm out rst t4 t3 t2 t1 t0 lout lfb channel_open_lna
xsmp vdd 0 out vcm trk trkb hold holdb cs sampler

.include benches/loop.inc
.end
