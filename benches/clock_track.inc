* clock_track.inc: sampler held in track, for .ac and .noise
Vtrk   trk   0 {vdd}
Vtrkb  trkb  0 0
Vhold  hold  0 0
Vholdb holdb 0 {vdd}
