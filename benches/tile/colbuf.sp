* colbuf: the column buffer in a sampled transient of the readout
* Feeds the rows colbuf_settle (settle_err_mv) and colbuf_power (power_uw).
* Slots of 1.25 us (800 kS/s; 8 periods of the 6.4 MHz clock), 5 ns edges:
* in the first period (0-155 ns) the column line is reset to vcmr and the
* ADC's 2 pF too (hold); from 160 ns to 1.24 us the driving unit's readout
* switch is closed and the ADC tracks colbuf's output; the ADC samples as
* track opens (1.235-1.24 us) and the sample is read at 1.245 us. The source
* standing for the channel's buffer (1 kohm, 20 ns edges) changes during the
* reset period; its levels about vdd/2 over nine slots are
* 0, +0.5, -0.5, +0.5, +1, 0, -1, -0.5, +0.5 V: steps between slots of
* +-0.5 V and +-1 V, and each slot a step of up to 1 V from vcmr.
* settle_err_mv: the worst |sample - level| over slots 1 to 8.
* power_uw: vdd times colbuf's supply and ib currents, mean over slots 1 to 8.
* ib: the tile bias's ib_col0, its other outputs loaded as in the tile
* (column.inc).

.include ../models.inc
.param vdd=3.3
.include ../../build/netlist/colbuf.spice
.include ../../build/netlist/tbias.spice
.include ../sampler.inc

Vdd vdd 0 {vdd}
Vdds vdds 0 {vdd}

.param c={vdd/2}
Vch chs 0 PWL(0 {c} 1.30u {c} 1.32u {c+0.5} 2.55u {c+0.5} 2.57u {c-0.5} 3.80u {c-0.5} 3.82u {c+0.5}
+ 5.05u {c+0.5} 5.07u {c+1} 6.30u {c+1} 6.32u {c} 7.55u {c} 7.57u {c-1} 8.80u {c-1} 8.82u {c-0.5}
+ 10.05u {c-0.5} 10.07u {c+0.5})
Rch chs chb 1k

* clocks: reset (colrst, and the ADC's hold) high at t = 0, so that no node
* floats at the operating point; rx and the ADC's track in the last 7 periods
Vcr    colrst  0 PULSE({vdd} 0 150n 5n 5n 1.095u 1.25u)
Vcrb   colrstb 0 PULSE(0 {vdd} 150n 5n 5n 1.095u 1.25u)
Vhold  hold    0 PULSE({vdd} 0 150n 5n 5n 1.095u 1.25u)
Vholdb holdb   0 PULSE(0 {vdd} 150n 5n 5n 1.095u 1.25u)
Vrx    rx      0 PULSE(0 {vdd} 160n 5n 5n 1.07u 1.25u)
Vrxb   rxb     0 PULSE({vdd} 0 160n 5n 5n 1.07u 1.25u)
Vtrk   trk     0 PULSE(0 {vdd} 160n 5n 5n 1.07u 1.25u)
Vtrkb  trkb    0 PULSE({vdd} 0 160n 5n 5n 1.07u 1.25u)
.include column.inc

xcb vdds 0 ib col out colbuf
xadc vdd 0 out vcmr trk trkb hold holdb cs sampler

.options method=gear reltol=1e-4
.save v(cs) v(chs) v(vdds) i(vdds) i(vib)

.control
tran 2n 11.25u 0 5n
let err = 0
let k = 1
while k < 9
  let ts = k * 1.25u + 1.245u
  meas tran vs find v(cs) at=$&ts
  meas tran vl find v(chs) at=$&ts
  let e = abs(vs - vl)
  let err = (err + e + abs(err - e)) / 2
  let k = k + 1
end
let settle_err_mv = err * 1e3
let p = v(vdds) * (-i(vdds) + i(vib))
meas tran pavg avg p from=1.25u to=11.25u
let power_uw = pavg * 1e6
print settle_err_mv power_uw
.endc
.end
