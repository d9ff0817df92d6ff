* dac: stage 2's bias current at each trim code
* Feeds the rows dac_span_low, dac_span_high, dac_step, dac_step_min and
* dac_monotonic. The whole channel with its electrode and the sampler held in
* track; ib_s2 is the drain current of stage 2's input diode at each code.

.include models.inc
.param vdd=3.3
.include ../spice/channel.spice
.include electrode.inc
.include sampler.inc

* The run starts with every node at 0 V (uic) and the supply ramps up in
* 10 us, with no operating point: at ss_cold the channel's operating point
* fails at some codes (0 and 26), and one at each code would need gmin stepping.
.param tramp=10u tstart=20u slot=5u edge=5n
Vdd vdd 0 PWL(0 0 {tramp} {vdd})
Vcm vcms 0 {vdd/2}
Rcm vcms vcm 1k
xel in vcm electrode
.include clock_track.inc
xsmp vdd 0 out vcm trk trkb hold holdb cs sampler

* The trim pins stay low until tstart, then count through the codes 0 to 31,
* one every 5 us, through 1 kohm as static logic with 5 ns edges. Each code
* is read at the end of its slot.
Vt0 t0s 0 PULSE(0 {vdd} {tstart + slot} {edge} {edge} {slot - edge} {2 * slot})
Vt1 t1s 0 PULSE(0 {vdd} {tstart + 2 * slot} {edge} {edge} {2 * slot - edge} {4 * slot})
Vt2 t2s 0 PULSE(0 {vdd} {tstart + 4 * slot} {edge} {edge} {4 * slot - edge} {8 * slot})
Vt3 t3s 0 PULSE(0 {vdd} {tstart + 8 * slot} {edge} {edge} {8 * slot - edge} {16 * slot})
Vt4 t4s 0 PULSE(0 {vdd} {tstart + 16 * slot} {edge} {edge} {16 * slot - edge} {32 * slot})
Rt4 t4s t4 1k
Rt3 t3s t3 1k
Rt2 t2s t2 1k
Rt1 t1s t1 1k
Rt0 t0s t0 1k

* settle pin low through 1 kohm
Rrst rst 0 1k

xdut vdd 0 in vcm out rst t4 t3 t2 t1 t0 channel

.save v(t4) v(t3) v(t2) v(t1) v(t0) @n.xdut.xs2.x1.xmb0.nsg13_hv_nmos[ids]

* abstol and chgtol as in the overload bench: with the first stage's clamp the
* run stopped in the supply ramp at tt ("Timestep too small", node vcm), since
* the defaults (1 pA, 10 fC) leave the picoampere stack nodes free.
.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16
.csparam slot = {slot}
.csparam start = {tstart}
.csparam supply = {vdd}

.control
let stop = start + 32 * slot
tran 50n $&stop uic
let current = @n.xdut.xs2.x1.xmb0.nsg13_hv_nmos[ids]
let level = (16 * v(t4) + 8 * v(t3) + 4 * v(t2) + 2 * v(t1) + v(t0)) / supply
let ib = vector(32)
let word = vector(32)
let code = 0
while code < 32
  let at = start + (code + 0.98) * slot
  meas tran ib_code find current at=$&at
  meas tran word_read find level at=$&at
  let ib[code] = ib_code
  let word[code] = word_read
  let code = code + 1
end
let word_error = vecmax(abs(word - vector(32)))

* span against code 11; steps against the nominal LSB, code 11 over 25
let nominal = ib[11]
let lsb = nominal / 25
let steps = (ib[1,31] - ib[0,30]) / lsb
let span_low = ib[0] / nominal
let span_high = ib[31] / nominal
let step_max_lsb = vecmax(steps)
let step_min_lsb = vecmin(steps)
let monotonic = (step_min_lsb gt 0) and (word_error lt 0.01)
let ib_nominal_ua = nominal * 1e6
print span_low span_high step_max_lsb step_min_lsb monotonic word_error ib_nominal_ua
.endc
.end
