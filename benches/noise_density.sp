* noise_density: input-referred noise spectrum, 1 Hz to 1 MHz
* A datasheet record beside the noise bench that feeds no row. The output
* noise referred to the source behind the electrode, so that the electrode's
* resistors are in it, at trim code 11 with the sampler held in track.
* vn_uvrms repeats the noise bench's figure over 100 Hz to 50 kHz as a check
* on the run.

.include models.inc
.param vdd=3.3 code=11
.include fixture.inc

Vdd vdd 0 {vdd}
.include clock_track.inc

Vsig bath vcm dc 0 ac 1

.control
* band figure, as the noise bench
ac lin 1 1k 1k
let a1k = mag(v(out))
set a1kval = $&a1k
noise v(out) Vsig dec 40 100 50k
setplot noise2
let vn_uvrms = onoise_total / $a1kval * 1e6
print vn_uvrms

* spectrum
noise v(out) Vsig dec 20 1 1meg
setplot noise3
wrdata noise_density.txt inoise_spectrum onoise_spectrum
.endc
.end
