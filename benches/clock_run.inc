* clock_run.inc: sampler clocks, 200 kHz, 5 ns edges, non-overlapping
* Track from 55 ns to 2.495 us of each 5 us period; hold from 2.55 us to 5 us.
* The sample is read at 2.52 us, after the track switch has opened.
.param tclk=5u tsample=2.52u
Vtrk   trk   0 PULSE(0 {vdd} 50n 5n 5n 2.44u 5u)
Vtrkb  trkb  0 PULSE({vdd} 0 50n 5n 5n 2.44u 5u)
Vhold  hold  0 PULSE({vdd} 0 0 5n 5n 2.54u 5u)
Vholdb holdb 0 PULSE(0 {vdd} 0 5n 5n 2.54u 5u)
