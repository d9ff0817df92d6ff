* sampler.inc: column ADC sampling load, 2 pF
*
* Clocks from the bench, 200 kHz, 5 ns edges, 45 ns non-overlap (track 2.45 us, hold 2.45 us):
*   Vtrk   trk   0 PULSE(0 {vdd} 50n 5n 5n 2.44u 5u)
*   Vtrkb  trkb  0 PULSE({vdd} 0 50n 5n 5n 2.44u 5u)
*   Vhold  hold  0 PULSE({vdd} 0 0 5n 5n 2.54u 5u)
*   Vholdb holdb 0 PULSE(0 {vdd} 0 5n 5n 2.54u 5u)
*   Xs vdd vss out vcm trk trkb hold holdb cs sampler
* Hold is high at t = 0, so that cs is not left floating at the operating point.
* A track phase ends as trk falls, 2.495 us into each period.

.subckt sampler vdd vss in vcm trk trkb hold holdb cs

* track switch
* Ron <= 10 kohm over 0.8-2.2 V at ss, 3.0 V, 0 C: 20 ns on 2 pF.
* Kept this small for its charge injection (about 0.6 mV on 2 pF).
XMT1 cs trk in vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XMT2 cs trkb in vdd sg13_hv_pmos w=1u l=0.4u ng=1 m=1

* 2 pF sampling capacitor
* 4 units of 0.5 pF (1.5 fF/um2 x 18.2 um x 18.2 um, plus edge)
XCS1 cs vss cap_cmim w=18.2u l=18.2u m=1
XCS2 cs vss cap_cmim w=18.2u l=18.2u m=1
XCS3 cs vss cap_cmim w=18.2u l=18.2u m=1
XCS4 cs vss cap_cmim w=18.2u l=18.2u m=1

* reset to vcm in hold
* same size as the track switch
XMR1 cs hold vcm vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XMR2 cs holdb vcm vdd sg13_hv_pmos w=1u l=0.4u ng=1 m=1

* wiring to the column
XCW1 in vss cparasitic C=20f
XCW2 cs vss cparasitic C=10f

.ends sampler
