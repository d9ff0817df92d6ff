* ctrl_cosim: the tile logic through d_cosim (Icarus), its outputs on 20 fF
* No row: prints figures of the logic as the analog side sees it, and the
* co-simulation's cost (post script rusage.py: CPU seconds and time points at
* 100 us and 200 us). clk 6.4 MHz from a digital source; rst_n released at
* 1 us; five serial frames at sclk = clk/4 (the fastest allowed): stim_mask
* units 0 and 5, blank_len 8 slots (so that rst's fall shows the hold after
* reset, not the blanking), scan on, trim[5] = 29, trim[5] read back on sdo;
* stim_go high from 20 us to 25 us. Every output loaded by 20 fF (the level
* shifters come later). Maximum time step 1 us, so that the time points
* counted are those that the logic and the stimulus force.

.param vddd=1.2
.include ../../spice/tile_ctrl.spice

* clock: a digital node, no analog time points
aclk 0 clk tile_ctrl_clk

Vrst rst_n 0 PWL(0 0 1u 0 1.002u {vddd})
Vgo stim_go 0 PWL(0 0 20u 0 20.002u {vddd} 25u {vddd} 25.002u 0)

* Serial frames k = 1..5 start at fk (cs_n falls); sclk period ts; bit j of a
* frame (MSB first, j = 0..15) is set on sdi at fk+(j+1)*ts and sampled on
* sclk's rising edge at fk+(j+1.5)*ts; cs_n rises at fk+17*ts. Each frame's
* sclk burst and sdi word is a source of its own, the five in series.
.param ts=625n tr=2n f1=2u f2={f1+18*ts} f3={f2+18*ts} f4={f3+18*ts} f5={f4+18*ts}
Vcsh csh 0 {vddd}
Vcs cs_n csh PULSE(0 {-vddd} {f1} {tr} {tr} {17*ts-tr} {18*ts} 5)
Vsck1 sck1 0 PULSE(0 {vddd} {f1+1.5*ts} {tr} {tr} {ts/2-tr} {ts} 16)
Vsck2 sck2 sck1 PULSE(0 {vddd} {f2+1.5*ts} {tr} {tr} {ts/2-tr} {ts} 16)
Vsck3 sck3 sck2 PULSE(0 {vddd} {f3+1.5*ts} {tr} {tr} {ts/2-tr} {ts} 16)
Vsck4 sck4 sck3 PULSE(0 {vddd} {f4+1.5*ts} {tr} {tr} {ts/2-tr} {ts} 16)
Vsck5 sclk sck4 PULSE(0 {vddd} {f5+1.5*ts} {tr} {tr} {ts/2-tr} {ts} 16)
* frame 1, 9021 = 1001000000100001: write 0x10 = 0x21: stim_mask[7:0], units 0 and 5
Vsdi1 sdi1 0 PWL(0 0 {f1+1*ts} 0 {f1+1*ts+tr} {vddd} {f1+2*ts} {vddd} {f1+2*ts+tr} 0
+ {f1+4*ts} 0 {f1+4*ts+tr} {vddd} {f1+5*ts} {vddd} {f1+5*ts+tr} 0 {f1+11*ts} 0 {f1+11*ts+tr} {vddd}
+ {f1+12*ts} {vddd} {f1+12*ts+tr} 0 {f1+16*ts} 0 {f1+16*ts+tr} {vddd}
+ {f1+17*ts} {vddd} {f1+17*ts+tr} 0)
* frame 2, 9208 = 1001001000001000: write 0x12 = 0x08: blank_len 8 slots
Vsdi2 sdi2 sdi1 PWL(0 0 {f2+1*ts} 0 {f2+1*ts+tr} {vddd} {f2+2*ts} {vddd} {f2+2*ts+tr} 0
+ {f2+4*ts} 0 {f2+4*ts+tr} {vddd} {f2+5*ts} {vddd} {f2+5*ts+tr} 0 {f2+7*ts} 0 {f2+7*ts+tr} {vddd}
+ {f2+8*ts} {vddd} {f2+8*ts+tr} 0 {f2+13*ts} 0 {f2+13*ts+tr} {vddd}
+ {f2+14*ts} {vddd} {f2+14*ts+tr} 0)
* frame 3, 9301 = 1001001100000001: write 0x13 = 0x01: ctrl, scan on
Vsdi3 sdi3 sdi2 PWL(0 0 {f3+1*ts} 0 {f3+1*ts+tr} {vddd} {f3+2*ts} {vddd} {f3+2*ts+tr} 0
+ {f3+4*ts} 0 {f3+4*ts+tr} {vddd} {f3+5*ts} {vddd} {f3+5*ts+tr} 0 {f3+7*ts} 0 {f3+7*ts+tr} {vddd}
+ {f3+9*ts} {vddd} {f3+9*ts+tr} 0 {f3+16*ts} 0 {f3+16*ts+tr} {vddd}
+ {f3+17*ts} {vddd} {f3+17*ts+tr} 0)
* frame 4, 851d = 1000010100011101: write 0x05 = 0x1d: trim[5] = 29
Vsdi4 sdi4 sdi3 PWL(0 0 {f4+1*ts} 0 {f4+1*ts+tr} {vddd} {f4+2*ts} {vddd} {f4+2*ts+tr} 0
+ {f4+6*ts} 0 {f4+6*ts+tr} {vddd} {f4+7*ts} {vddd} {f4+7*ts+tr} 0 {f4+8*ts} 0 {f4+8*ts+tr} {vddd}
+ {f4+9*ts} {vddd} {f4+9*ts+tr} 0 {f4+12*ts} 0 {f4+12*ts+tr} {vddd}
+ {f4+15*ts} {vddd} {f4+15*ts+tr} 0 {f4+16*ts} 0 {f4+16*ts+tr} {vddd}
+ {f4+17*ts} {vddd} {f4+17*ts+tr} 0)
* frame 5, 0500 = 0000010100000000: read 0x05, trim[5] on sdo
Vsdi5 sdi sdi4 PWL(0 0 {f5+6*ts} 0 {f5+6*ts+tr} {vddd} {f5+7*ts} {vddd} {f5+7*ts+tr} 0
+ {f5+8*ts} 0 {f5+8*ts+tr} {vddd} {f5+9*ts} {vddd} {f5+9*ts+tr} 0)

Vddd vddd 0 {vddd}
xctrl vddd 0 clk rst_n sclk sdi cs_n stim_go sdo sample row1 row0 rx0 rx1 rx2 rx3
+ col_rst rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7 rst8 rst9 rst10 rst11 rst12 rst13 rst14 rst15 en0
+ en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 tx0 tx1 tx2 tx3 tx4 tx5 tx6 tx7
+ tx8 tx9 tx10 tx11 tx12 tx13 tx14 tx15 t4_0 t3_0 t2_0 t1_0 t0_0 t4_1 t3_1 t2_1 t1_1 t0_1 t4_2 t3_2
+ t2_2 t1_2 t0_2 t4_3 t3_3 t2_3 t1_3 t0_3 t4_4 t3_4 t2_4 t1_4 t0_4 t4_5 t3_5 t2_5 t1_5 t0_5 t4_6
+ t3_6 t2_6 t1_6 t0_6 t4_7 t3_7 t2_7 t1_7 t0_7 t4_8 t3_8 t2_8 t1_8 t0_8 t4_9 t3_9 t2_9 t1_9 t0_9
+ t4_10 t3_10 t2_10 t1_10 t0_10 t4_11 t3_11 t2_11 t1_11 t0_11 t4_12 t3_12 t2_12 t1_12 t0_12 t4_13
+ t3_13 t2_13 t1_13 t0_13 t4_14 t3_14 t2_14 t1_14 t0_14 t4_15 t3_15 t2_15 t1_15 t0_15 tile_ctrl

* 20 fF on every output
Csdo sdo 0 20f
Csample sample 0 20f
Crow1 row1 0 20f
Crow0 row0 0 20f
Crx0 rx0 0 20f
Crx1 rx1 0 20f
Crx2 rx2 0 20f
Crx3 rx3 0 20f
Ccol_rst col_rst 0 20f
Crst0 rst0 0 20f
Crst1 rst1 0 20f
Crst2 rst2 0 20f
Crst3 rst3 0 20f
Crst4 rst4 0 20f
Crst5 rst5 0 20f
Crst6 rst6 0 20f
Crst7 rst7 0 20f
Crst8 rst8 0 20f
Crst9 rst9 0 20f
Crst10 rst10 0 20f
Crst11 rst11 0 20f
Crst12 rst12 0 20f
Crst13 rst13 0 20f
Crst14 rst14 0 20f
Crst15 rst15 0 20f
Cen0 en0 0 20f
Cen1 en1 0 20f
Cen2 en2 0 20f
Cen3 en3 0 20f
Cen4 en4 0 20f
Cen5 en5 0 20f
Cen6 en6 0 20f
Cen7 en7 0 20f
Cen8 en8 0 20f
Cen9 en9 0 20f
Cen10 en10 0 20f
Cen11 en11 0 20f
Cen12 en12 0 20f
Cen13 en13 0 20f
Cen14 en14 0 20f
Cen15 en15 0 20f
Ctx0 tx0 0 20f
Ctx1 tx1 0 20f
Ctx2 tx2 0 20f
Ctx3 tx3 0 20f
Ctx4 tx4 0 20f
Ctx5 tx5 0 20f
Ctx6 tx6 0 20f
Ctx7 tx7 0 20f
Ctx8 tx8 0 20f
Ctx9 tx9 0 20f
Ctx10 tx10 0 20f
Ctx11 tx11 0 20f
Ctx12 tx12 0 20f
Ctx13 tx13 0 20f
Ctx14 tx14 0 20f
Ctx15 tx15 0 20f
Ct4_0 t4_0 0 20f
Ct3_0 t3_0 0 20f
Ct2_0 t2_0 0 20f
Ct1_0 t1_0 0 20f
Ct0_0 t0_0 0 20f
Ct4_1 t4_1 0 20f
Ct3_1 t3_1 0 20f
Ct2_1 t2_1 0 20f
Ct1_1 t1_1 0 20f
Ct0_1 t0_1 0 20f
Ct4_2 t4_2 0 20f
Ct3_2 t3_2 0 20f
Ct2_2 t2_2 0 20f
Ct1_2 t1_2 0 20f
Ct0_2 t0_2 0 20f
Ct4_3 t4_3 0 20f
Ct3_3 t3_3 0 20f
Ct2_3 t2_3 0 20f
Ct1_3 t1_3 0 20f
Ct0_3 t0_3 0 20f
Ct4_4 t4_4 0 20f
Ct3_4 t3_4 0 20f
Ct2_4 t2_4 0 20f
Ct1_4 t1_4 0 20f
Ct0_4 t0_4 0 20f
Ct4_5 t4_5 0 20f
Ct3_5 t3_5 0 20f
Ct2_5 t2_5 0 20f
Ct1_5 t1_5 0 20f
Ct0_5 t0_5 0 20f
Ct4_6 t4_6 0 20f
Ct3_6 t3_6 0 20f
Ct2_6 t2_6 0 20f
Ct1_6 t1_6 0 20f
Ct0_6 t0_6 0 20f
Ct4_7 t4_7 0 20f
Ct3_7 t3_7 0 20f
Ct2_7 t2_7 0 20f
Ct1_7 t1_7 0 20f
Ct0_7 t0_7 0 20f
Ct4_8 t4_8 0 20f
Ct3_8 t3_8 0 20f
Ct2_8 t2_8 0 20f
Ct1_8 t1_8 0 20f
Ct0_8 t0_8 0 20f
Ct4_9 t4_9 0 20f
Ct3_9 t3_9 0 20f
Ct2_9 t2_9 0 20f
Ct1_9 t1_9 0 20f
Ct0_9 t0_9 0 20f
Ct4_10 t4_10 0 20f
Ct3_10 t3_10 0 20f
Ct2_10 t2_10 0 20f
Ct1_10 t1_10 0 20f
Ct0_10 t0_10 0 20f
Ct4_11 t4_11 0 20f
Ct3_11 t3_11 0 20f
Ct2_11 t2_11 0 20f
Ct1_11 t1_11 0 20f
Ct0_11 t0_11 0 20f
Ct4_12 t4_12 0 20f
Ct3_12 t3_12 0 20f
Ct2_12 t2_12 0 20f
Ct1_12 t1_12 0 20f
Ct0_12 t0_12 0 20f
Ct4_13 t4_13 0 20f
Ct3_13 t3_13 0 20f
Ct2_13 t2_13 0 20f
Ct1_13 t1_13 0 20f
Ct0_13 t0_13 0 20f
Ct4_14 t4_14 0 20f
Ct3_14 t3_14 0 20f
Ct2_14 t2_14 0 20f
Ct1_14 t1_14 0 20f
Ct0_14 t0_14 0 20f
Ct4_15 t4_15 0 20f
Ct3_15 t3_15 0 20f
Ct2_15 t2_15 0 20f
Ct1_15 t1_15 0 20f
Ct0_15 t0_15 0 20f

.csparam vddd_c={vddd} f5_c={f5} ts_c={ts}

.control
* The CPU time and the time points so far, at 100 us (rusage.py reads them)
stop when time > 100u
tran 100n 200u 0 1u
echo "ctrl_cosim: rusage at 100 us"
rusage time tranpoints traniter
delete all
resume
echo "ctrl_cosim: rusage at 200 us"
rusage time tranpoints traniter

let h = vddd_c / 2
let n = length(time)

* Outputs away from their safe state at the operating point, and at their
* worst while rst_n is low (0 to 1 us): rst, col_rst, t3, t1, t0 high; rx,
* en, tx, t4, t2, sample, sdo, row low.
let inres = time lt 1u
let hi0 = (v(col_rst)[0] lt h) + (v(sample)[0] gt h) + (v(sdo)[0] gt h) + (v(row1)[0] gt h) + (v(row0)[0] gt h)
let hir = (vecmin(v(col_rst) + 2 * (1 - inres)) lt h) + (vecmax(v(sample) * inres) gt h)
foreach i 0 1 2 3
  let hi0 = hi0 + (v(rx$i)[0] gt h)
  let hir = hir + (vecmax(v(rx$i) * inres) gt h)
end
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let hi0 = hi0 + (v(rst$i)[0] lt h) + (v(en$i)[0] gt h) + (v(tx$i)[0] gt h)
  let hi0 = hi0 + (v(t4_$i)[0] gt h) + (v(t3_$i)[0] lt h) + (v(t2_$i)[0] gt h) + (v(t1_$i)[0] lt h) + (v(t0_$i)[0] lt h)
  let hir = hir + (vecmin(v(rst$i) + 2 * (1 - inres)) lt h) + (vecmax(v(en$i) * inres) gt h) + (vecmax(v(tx$i) * inres) gt h)
  let hir = hir + (vecmax(v(t4_$i) * inres) gt h) + (vecmin(v(t3_$i) + 2 * (1 - inres)) lt h)
end
let op_unsafe = hi0
let reset_unsafe = hir

* rst after reset: released at 1.001 us (rst_n crosses vddd/2)
meas tran t_rst_low when v(rst0)=h fall=1
let rst_hold_us = (t_rst_low - 1.001u) * 1e6

* Scan: no two rows at once, the gap between one row's fall and the next's
* rise, a slot, a row's period, rx closed, the column reset, and the row named
* while each rx is closed (after 40 us; the scan is on from about 35 us).
let ov = (v(rx0) gt h) + (v(rx1) gt h) + (v(rx2) gt h) + (v(rx3) gt h)
let rx_overlap = vecmax(ov) gt 1
meas tran t_rx0r when v(rx0)=h rise=1 td=40u
meas tran t_rx0f when v(rx0)=h fall=1 td=$&t_rx0r
meas tran t_rx1r when v(rx1)=h rise=1 td=$&t_rx0f
meas tran t_rx0n when v(rx0)=h rise=1 td=$&t_rx0f
meas tran t_crr when v(col_rst)=h rise=1 td=$&t_rx0r
meas tran t_crf when v(col_rst)=h fall=1 td=$&t_crr
meas tran t_s1 when v(sample)=h rise=1 td=40u
meas tran t_s2 when v(sample)=h rise=2 td=40u
let rx_gap_ns = (t_rx1r - t_rx0f) * 1e9
let rx_closed_ns = (t_rx0f - t_rx0r) * 1e9
let col_rst_ns = (t_crf - t_crr) * 1e9
let slot_us = (t_s2 - t_s1) * 1e6
let row_period_us = (t_rx0n - t_rx0r) * 1e6
let row_errors = 0
foreach r 0 1 2 3
  meas tran t_rx when v(rx$r)=h rise=1 td=40u
  let k = mean(time lt (t_rx + 500n)) * n
  let row_errors = row_errors + ((2 * (v(row1)[$&k] gt h) + (v(row0)[$&k] gt h)) ne $r)
end

* Stimulation: units 0 and 5 enabled, tx 20 us after en, held 100 us
meas tran t_en when v(en0)=h rise=1
meas tran t_tx when v(tx0)=h rise=1
meas tran t_txoff when v(tx0)=h fall=1
let go_to_en_ns = (t_en - 20.001u) * 1e9
let en_to_tx_us = (t_tx - t_en) * 1e6
let tx_on_us = (t_txoff - t_tx) * 1e6
let k = mean(time lt 30u) * n
let en_units = 0
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let en_units = en_units + (v(en$i)[$&k] gt h) * 2^$i
end

* trim[5] read back on sdo at the data phase's rising sclk edges (bits 7..0),
* and on its pins at the end
let trim5_read = 0
foreach j 8 9 10 11 12 13 14 15
  let k = mean(time lt (f5_c + ($j + 1.5) * ts_c)) * n
  let trim5_read = trim5_read * 2 + (v(sdo)[$&k] gt h)
end
let trim5_pins = 16 * (v(t4_5)[n-1] gt h) + 8 * (v(t3_5)[n-1] gt h) + 4 * (v(t2_5)[n-1] gt h) + 2 * (v(t1_5)[n-1] gt h) + (v(t0_5)[n-1] gt h)
let trim4_pins = 16 * (v(t4_4)[n-1] gt h) + 8 * (v(t3_4)[n-1] gt h) + 4 * (v(t2_4)[n-1] gt h) + 2 * (v(t1_4)[n-1] gt h) + (v(t0_4)[n-1] gt h)

print op_unsafe reset_unsafe rst_hold_us rx_overlap rx_gap_ns rx_closed_ns col_rst_ns slot_us row_period_us row_errors
print go_to_en_ns en_to_tx_us tx_on_us en_units trim5_read trim5_pins trim4_pins
.endc
.end
