* ----------------------------------------------------------------------------
* channel.spice: per-electrode recording channel, four blocks wired
* ----------------------------------------------------------------------------

.include lna.spice

.subckt channel vdd vss in vcm out rst t4 t3 t2 t1 t0

* rst high: settle mode, each stage's feedback capacitor shorted by a switch

* first stage, gain 100
xlna   vdd vss in vcm ib_lna o1 rst lna

* second stage, gain 10; its closed-loop pole is the upper corner
xs2    vdd vss o1 vcm ib_s2 o2 rst stage2

* output buffer to the column ADC
xbuf   vdd vss o2 ib_buf out buffer

* reference currents and the stage 2 trim DAC
xbias  vdd vss t4 t3 t2 t1 t0 ib_lna ib_s2 ib_buf bias

.ends channel
