* guesses: the channel's operating point at tt, kept as starting guesses
* Outside CI: `make guesses` runs this deck and writes benches/guesses.inc and
* the loop benches' guesses from the node voltages that it saves, through
* benches/guesses.py.

.include models.inc
.param vdd=3.3 code=11
.include fixture.inc

Vdd vdd 0 {vdd}
.include clock_track.inc

Vsig bath vcm dc 0

.control
op
wrnodev guesses.ic
let out_v = v(out)
let o1_v = v(xdut.o1)
print out_v o1_v
.endc
.end
