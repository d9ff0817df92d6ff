* noise: input-referred noise, 100 Hz to 50 kHz, electrode included
* Feeds the rows noise and noise_low. Output noise integrated over the band and
* divided by the 1 kHz gain; the electrode's resistors make its thermal noise.
* ngspice's .noise is small-signal: the sampler is held in track.

.include models.inc
.param vdd=3.3 code=11
.include fixture.inc

Vdd vdd 0 {vdd}
.include clock_track.inc

Vsig bath vcm dc 0 ac 1

.control
ac lin 1 1k 1k
let a1k = mag(v(out))
set a1kval = $&a1k
noise v(out) Vsig dec 40 100 50k
setplot noise2
let vn_uvrms = onoise_total / $a1kval * 1e6
print vn_uvrms
.endc
.end
