v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stage2.sch: second stage, gain 10, sets fh} -300 -300 0 0 0.4 0.4 {}
C {iopin.sym} -280 -220 0 0 {name=p1 lab=vdd}
C {iopin.sym} -280 -190 0 0 {name=p2 lab=vss}
C {ipin.sym} -280 -160 0 0 {name=p3 lab=in}
C {ipin.sym} -280 -130 0 0 {name=p4 lab=vcm}
C {ipin.sym} -280 -100 0 0 {name=p5 lab=ib}
C {opin.sym} -280 -70 0 0 {name=p6 lab=out}
C {ipin.sym} -280 -40 0 0 {name=p7 lab=rst}
C {stage2_core.sym} 100 0 0 0 {name=x1}
C {lab_pin.sym} 180 0 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 180 20 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l9 lab=in}
C {lab_pin.sym} 20 20 0 0 {name=l10 lab=vcm}
C {lab_pin.sym} 20 40 0 0 {name=l11 lab=ib}
C {lab_pin.sym} 180 40 0 1 {name=l12 lab=out}
C {lab_pin.sym} 180 60 0 1 {name=l13 lab=out}
C {lab_pin.sym} 20 60 0 0 {name=l14 lab=rst}
T {out and fb tied: loop closed here} 200 -60 0 0 0.2 0.2 {}
