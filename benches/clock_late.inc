* clock_late.inc: sampler held in track until {tclock}, then clocked at 200 kHz
* From tclock on, the clocks are those of clock_run.inc shifted by tclock (a
* multiple of 5 us): track from 55 ns to 2.495 us of each period, hold from
* 2.55 us to 5 us, 5 ns edges. The sample is read at 2.52 us of a period.
.param tsample=2.52u
Vtrk   trk   0 PULSE({vdd} 0 {tclock + 2.495u} 5n 5n 2.55u 5u)
Vtrkb  trkb  0 PULSE(0 {vdd} {tclock + 2.495u} 5n 5n 2.55u 5u)
Vhold  hold  0 PULSE(0 {vdd} {tclock + 2.545u} 5n 5n 2.45u 5u)
Vholdb holdb 0 PULSE({vdd} 0 {tclock + 2.545u} 5n 5n 2.45u 5u)
