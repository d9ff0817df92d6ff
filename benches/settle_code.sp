* ----------------------------------------------------------------------------
* settle_code.sp: wait after a trim code change before the sweep
* ----------------------------------------------------------------------------
* Datasheet figure outside CI (trim procedure, wait after a code change). The
* channel in its fixture from code {from}'s operating point, sampler held in
* track (2 pF on the buffer). At {tchange} the trim pins step to code {to}.
* Prints the time from the step until ib_s2 stays within 1 % and 0.1 % of its
* final value. With a tone ({amp} peak at 50 kHz at the bath from 0.5 ms), also
* the time until the 50 kHz gain, one period at a time, stays within 0.1 dB of
* its final value (negative if never), and final_check_db, the last 10
* periods' gain against the .ac's. With amp = 0 (and a longer tstop and
* tmax), the time until the output stays within 10 mV and 1 mV of rest. The
* final values are the operating point and the .ac gain at 50 kHz at code {to}.

.include models.inc
.param vdd=3.3 code=11 from=11 to=2 amp=0.3m ftone=50k tchange=1m tstop=3.2m tmax=0.5u
.include fixture.inc

Vdd vdd 0 {vdd}
.include clock_track.inc

* tone at the bath; Vsig carries the .ac stimulus
Vsig bath tone dc 0 ac 1
Bsig tone vcm V = v(gate) * {amp} * sin(2 * pi * {ftone} * time)
Vgate gate 0 PWL(0 0 0.5m 0 0.501m 1)

* tmax = 0.5 us gives 40 points a period, so that the correlation over each
* period holds to 0.01 dB; tmax bounds the run to at least tstop / tmax steps.
* The pins are the fixture's sources, each given a PWL by alter before the
* run: its old level until tchange, then its new one after a 1 us edge
* (control-language numbers carry 6 digits, too few for 5 ns at 1 ms).
* Stopping the run at tchange to alter them, as a step or as a PWL, stopped
* it there at one code change or the other ("Timestep too small", node vcm).
* abstol and chgtol as in the overload bench; at its vntol of 10 nV the
* operating point at code 2 was not found.
.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16
.save v(out) v(bath) v(vcm) v(xdut.o2) @n.xdut.xs2.x1.xmb0.nsg13_hv_nmos[ids]
.csparam ftone = {ftone}
.csparam supply = {vdd}
.csparam from = {from}
.csparam to = {to}
.csparam change = {tchange}
.csparam tstop = {tstop}
.csparam tmax = {tmax}
.csparam tone = {amp}

.control
* final values at code {to}
let level = supply * floor(to / 16)
alter vt4 dc = $&level
let level = supply * (floor(to / 8) - 2 * floor(to / 16))
alter vt3 dc = $&level
let level = supply * (floor(to / 4) - 2 * floor(to / 8))
alter vt2 dc = $&level
let level = supply * (floor(to / 2) - 2 * floor(to / 4))
alter vt1 dc = $&level
let level = supply * (to - 2 * floor(to / 2))
alter vt0 dc = $&level
op
let ib_final = @n.xdut.xs2.x1.xmb0.nsg13_hv_nmos[ids]
let out_final = v(out)
set ib_end = $&ib_final
set out_end = $&out_final
ac lin 1 $&ftone $&ftone
let gain_final = vdb(out)
set gain_end = $&gain_final

* from code {from}'s operating point, stepping to {to} at tchange
let edge_end = change + 1u
let old = supply * floor(from / 16)
let new = supply * floor(to / 16)
alter vt4 dc = $&old
alter @vt4[pwl] = [ 0 $&old $&change $&old $&edge_end $&new ]
let old = supply * (floor(from / 8) - 2 * floor(from / 16))
let new = supply * (floor(to / 8) - 2 * floor(to / 16))
alter vt3 dc = $&old
alter @vt3[pwl] = [ 0 $&old $&change $&old $&edge_end $&new ]
let old = supply * (floor(from / 4) - 2 * floor(from / 8))
let new = supply * (floor(to / 4) - 2 * floor(to / 8))
alter vt2 dc = $&old
alter @vt2[pwl] = [ 0 $&old $&change $&old $&edge_end $&new ]
let old = supply * (floor(from / 2) - 2 * floor(from / 4))
let new = supply * (floor(to / 2) - 2 * floor(to / 4))
alter vt1 dc = $&old
alter @vt1[pwl] = [ 0 $&old $&change $&old $&edge_end $&new ]
let old = supply * (from - 2 * floor(from / 2))
let new = supply * (to - 2 * floor(to / 2))
alter vt0 dc = $&old
alter @vt0[pwl] = [ 0 $&old $&change $&old $&edge_end $&new ]
tran 0.5u $&tstop 0 $&tmax

let ib_s2 = @n.xdut.xs2.x1.xmb0.nsg13_hv_nmos[ids]
let ib_end_ua = $ib_end * 1e6
meas tran ib_before find ib_s2 at=0.99m
let ib_before_ua = ib_before * 1e6
let ib_error = abs(ib_s2 / $ib_end - 1)
meas tran ib1 when ib_error=0.01 fall=last
meas tran ib01 when ib_error=0.001 fall=last
let ib_1pct_us = (ib1 - change) * 1e6
let ib_01pct_us = (ib01 - change) * 1e6
wrdata code_step.txt v(out) v(xdut.o2) ib_s2

if tone gt 0
  * gain and mean output a period at a time from 0.6 ms
  let w = 2 * pi * ftone
  let vs = v(out) * sin(w * time)
  let vc = v(out) * cos(w * time)
  let bs = (v(bath) - v(vcm)) * sin(w * time)
  let bc = (v(bath) - v(vcm)) * cos(w * time)
  let count = floor((tstop - 0.6m) * ftone) - 1
  let starts = vector(count)
  let gain = vector(count)
  let mean = vector(count)
  let index = 0
  while index < count
    let from_t = 0.6m + index / ftone
    let to_t = from_t + 1 / ftone
    meas tran s_out integ vs from=$&from_t to=$&to_t
    meas tran c_out integ vc from=$&from_t to=$&to_t
    meas tran s_in integ bs from=$&from_t to=$&to_t
    meas tran c_in integ bc from=$&from_t to=$&to_t
    meas tran dc_out avg v(out) from=$&from_t to=$&to_t
    let starts[index] = from_t
    let gain[index] = 10 * log10((s_out^2 + c_out^2) / (s_in^2 + c_in^2))
    let mean[index] = dc_out
    let index = index + 1
  end
  let gain_error_db = gain - $gain_end
  let mean_error_mv = (mean - $out_end) * 1000
  let final_check_db = mean(gain_error_db[count - 10, count - 1])
  let gain_before_db = gain_error_db[9]

  * the first period after the step from which every later one is within 0.1 dB
  let gain_settled = -1
  let index = 0
  while index < count
    if starts[index] gt change
      if abs(gain_error_db[index]) gt 0.1
        let gain_settled = -1
      else
        if gain_settled lt 0
          let gain_settled = starts[index]
        end
      end
    end
    let index = index + 1
  end
  let gain_01db_us = (gain_settled - change) * 1e6
  let out_end_mv = mean_error_mv[count - 1]
  print ib_before_ua ib_end_ua ib_1pct_us ib_01pct_us gain_before_db gain_01db_us final_check_db out_end_mv
else
  * output against rest, with no tone: the last time it leaves 10 mV and 1 mV
  let deviation = abs(v(out) - $out_end)
  let after = deviation * (time gt change)
  let out_peak_mv = vecmax(after) * 1000
  let out_end_mv = deviation[length(deviation) - 1] * 1000
  let out_10mv_ms = 0
  let out_1mv_ms = 0
  if out_peak_mv gt 10
    meas tran out10 when after=10m cross=last
    let out_10mv_ms = (out10 - change) * 1e3
  end
  if out_peak_mv gt 1
    meas tran out1 when after=1m cross=last
    let out_1mv_ms = (out1 - change) * 1e3
  end
  print ib_before_ua ib_end_ua ib_1pct_us ib_01pct_us out_peak_mv out_end_mv out_10mv_ms out_1mv_ms
end
.endc
.end
