* ----------------------------------------------------------------------------
* settle_power.sp: wait after power-up before the trim sweep
* ----------------------------------------------------------------------------
* Datasheet figure outside CI (trim procedure, wait after power-up). The whole
* channel at trim code 11 with its electrode, the sampler held in track (2 pF
* on the buffer), after a {tramp} supply ramp from 0 V in settle mode: rst
* rises with the supply and falls {thold} after the ramp, with 5 ns edges
* through 1 kohm, as in the powerup bench. 50 kHz bursts of
* {amp} peak at the bath, 10 periods each, at the times listed in the gate
* below. A burst's gain is the out/bath amplitude over its last 8 periods,
* found by correlation so that a drifting output does not count. Prints, burst
* by burst, the gain and the mean output against their final values; wait_ms,
* the start of the first burst from which the output stays within 10 mV of
* rest; and gain_wait_ms, the same for the gain within 0.1 dB (-1: never).
* reached = 0 means that the output is still outside at the last burst, and
* completed = 0 that the run stopped early. The final values are the
* operating point and the .ac gain at 50 kHz from it, found first.

.include models.inc
.param vdd=3.3 tramp=10u thold=100u amp=0.3m ftone=50k tstop=1.01
.include ../spice/channel.spice
.include electrode.inc
.include sampler.inc

* The run starts at t = 0 with every node at 0 V (uic, no operating point), as
* in the startup bench: vcm, the trim pins at code 11 and the sampler's track
* clock come from the same supply, so they ramp with it. The operating point
* of the final values takes the dc values.
Vdd vdd 0 dc {vdd} PWL(0 0 {tramp} {vdd})
Vcm vcms 0 dc {vdd/2} PWL(0 0 {tramp} {vdd/2})
Rcm vcms vcm 1k
Vhi hi 0 dc {vdd} PWL(0 0 {tramp} {vdd})

* electrode, bath driven by the bursts
xel in bath electrode
Bsig tone vcm V = v(gate) * {amp} * sin(2 * pi * {ftone} * time)
Vac bath tone dc 0 ac 1

* burst gate, 200 us with 1 us edges, at the times of the list "starts" below:
* 0.5, 1, 2, 5, 10, 20, 50, 100, 150, 200, 300, 500, 700 and 1000 ms. A PULSE
* source's edges were stepped over late in the run, so the gate is a PWL
* throughout.
Vgate gate 0 PWL(0 0
+ 0.5m 0 0.501m 1 0.7m 1 0.701m 0
+ 1m 0 1.001m 1 1.2m 1 1.201m 0
+ 2m 0 2.001m 1 2.2m 1 2.201m 0
+ 5m 0 5.001m 1 5.2m 1 5.201m 0
+ 10m 0 10.001m 1 10.2m 1 10.201m 0
+ 20m 0 20.001m 1 20.2m 1 20.201m 0
+ 50m 0 50.001m 1 50.2m 1 50.201m 0
+ 100m 0 100.001m 1 100.2m 1 100.201m 0
+ 150m 0 150.001m 1 150.2m 1 150.201m 0
+ 200m 0 200.001m 1 200.2m 1 200.201m 0
+ 300m 0 300.001m 1 300.2m 1 300.201m 0
+ 500m 0 500.001m 1 500.2m 1 500.201m 0
+ 700m 0 700.001m 1 700.2m 1 700.201m 0
+ 1000m 0 1000.001m 1 1000.2m 1 1000.201m 0)

* trim pins at code 11 (01011) through 1 kohm
Rt4 t4 0 1k
Rt3 t3 hi 1k
Rt2 t2 0 1k
Rt1 t1 hi 1k
Rt0 t0 hi 1k

* settle pin, high until thold after the ramp
Vrst rsts 0 dc 0 PWL(0 0 {tramp} {vdd} {tramp + thold} {vdd} {tramp + thold + 5n} 0)
Rrst rsts rst 1k

xdut vdd 0 in vcm out rst t4 t3 t2 t1 t0 channel

* sampler held in track
xsmp vdd 0 out vcm hi 0 0 hi cs sampler

* No starting guesses: a .nodeset also seeds the transient's first point under
* uic (powerup bench). The final operating point is found by gmin stepping.

* abstol, chgtol, vntol and reltol as in the overload bench, for the
* picoampere stack nodes: with rst low throughout, at reltol 1e-4 the ss run
* stopped as stage 2 left the rail ("Timestep too small", node vcm), at vntol
* 1 uV and at 10 nV. At this reltol a burst's gain scatters by some tenths of
* a dB about the .ac's, so gain_wait_ms can stay -1 with the channel settled;
* at 1e-4 the bursts hold within 0.03 dB. tmax bounds the run to at least
* tstop / 200 us steps between bursts.
.options method=gear abstol=1e-14 chgtol=1e-16 vntol=1e-8
.save v(out) v(bath) v(vcm) v(xdut.o1) v(xdut.o2) v(xdut.xs2.x1.inn) v(xdut.xlna.x1.inn)
.save @n.xdut.xs2.x1.xmb0.nsg13_hv_nmos[ids]
.csparam ftone = {ftone}
.csparam tstop = {tstop}

.control
* final values first: the operating point and the 50 kHz gain from it
op
let out_rest_v = v(out)
let o2_rest_v = v(xdut.o2)
set out_rest = $&out_rest_v
set o2_rest = $&o2_rest_v
ac lin 1 $&ftone $&ftone
let gain_final_db = vdb(out)
set gain_final = $&gain_final_db

tran 1u $&tstop 0 200u uic
let ib_s2 = @n.xdut.xs2.x1.xmb0.nsg13_hv_nmos[ids]
wrdata power_up.txt v(out) v(xdut.o1) v(xdut.o2) v(xdut.xs2.x1.inn) v(xdut.xlna.x1.inn) ib_s2
let w = 2 * pi * ftone
let vs = v(out) * sin(w * time)
let vc = v(out) * cos(w * time)
let bs = (v(bath) - v(vcm)) * sin(w * time)
let bc = (v(bath) - v(vcm)) * cos(w * time)
compose starts values 0.5m 1m 2m 5m 10m 20m 50m 100m 150m 200m 300m 500m 700m 1
let count = length(starts)
let gain = vector(count)
let mean = vector(count)
let index = 0
while index < count
  let from = starts[index] + 2 / ftone
  let to = from + 8 / ftone
  meas tran s_out integ vs from=$&from to=$&to
  meas tran c_out integ vc from=$&from to=$&to
  meas tran s_in integ bs from=$&from to=$&to
  meas tran c_in integ bc from=$&from to=$&to
  meas tran dc_out avg v(out) from=$&from to=$&to
  let gain[index] = 10 * log10((s_out^2 + c_out^2) / (s_in^2 + c_in^2))
  let mean[index] = dc_out
  let index = index + 1
end
let ib_end_ua = ib_s2[length(ib_s2) - 1] * 1e6
let completed = time[length(time) - 1] ge tstop * 0.9999
let out_rest_v = $out_rest
let o2_rest_v = $o2_rest
let gain_final_db = $gain_final
let gain_error_db = gain - gain_final_db
let dc_error_mv = (mean - out_rest_v) * 1000
* the first burst from which every later one is inside: output, then gain
let outside = abs(dc_error_mv) gt 10
let last = -1
let index = 0
while index < count
  if outside[index] gt 0
    let last = index
  end
  let index = index + 1
end
let reached = last lt count - 1
let wait_ms = -1
if reached gt 0
  let wait_ms = starts[last + 1] * 1000
end
let outside = abs(gain_error_db) gt 0.1
let last = -1
let index = 0
while index < count
  if outside[index] gt 0
    let last = index
  end
  let index = index + 1
end
let gain_wait_ms = -1
if last lt count - 1
  let gain_wait_ms = starts[last + 1] * 1000
end
let index = 0
while index < count
  let at_ms = starts[index] * 1000
  let burst_db = gain_error_db[index]
  let burst_mv = dc_error_mv[index]
  echo burst at $&at_ms ms: gain $&burst_db dB and output $&burst_mv mV from final
  let index = index + 1
end
print completed out_rest_v o2_rest_v gain_final_db ib_end_ua reached wait_ms gain_wait_ms
.endc
.end
