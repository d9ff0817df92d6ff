v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p3 lab=in}
C {ipin.sym} -300 120 0 0 {name=p4 lab=vcm}
C {iopin.sym} -300 160 0 0 {name=p5 lab=ib}
C {opin.sym} -300 200 0 0 {name=p6 lab=out}
T {lna.sch: low-noise first stage, feedback closed at out} -300 -150 0 0 0.4 0.4 {}
C {lna_core.sym} 200 0 0 0 {name=x1}
C {lab_pin.sym} 120 -50 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 120 -25 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 120 0 0 0 {name=l3 lab=in}
C {lab_pin.sym} 120 25 0 0 {name=l4 lab=vcm}
C {lab_pin.sym} 120 50 0 0 {name=l5 lab=ib}
C {lab_pin.sym} 280 -20 0 1 {name=l6 lab=out}
C {lab_pin.sym} 280 20 0 1 {name=l7 lab=out}
T {out and fb joined: the loop closes here} 300 40 0 0 0.2 0.2 {}
