v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {colbuf.sch: column buffer, unity-gain class-AB into the column ADC} -200 -300 0 0 0.5 0.5 {}
C {iopin.sym} -160 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -40 -200 0 0 {name=p2 lab=vss}
C {ipin.sym} 80 -200 0 0 {name=p3 lab=ib}
C {ipin.sym} 200 -200 0 0 {name=p4 lab=in}
C {opin.sym} 320 -200 0 0 {name=p5 lab=out}
C {colbuf_core.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} 0 -100 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 100 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -80 -60 0 0 {name=l3 lab=in}
C {lab_pin.sym} -80 -40 0 0 {name=l4 lab=ib}
C {lab_pin.sym} -80 -20 0 0 {name=l5 lab=out}
C {lab_pin.sym} 80 -40 0 1 {name=l6 lab=out}
T {out and fb joined: unity-gain follower (loop_colbuf opens it here)} -200 120 0 0 0.2 0.2 {}
