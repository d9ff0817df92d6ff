v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stim.sch: stimulation unit, class-AB buffer onto the electrode through tx} -200 -360 0 0 0.5 0.5 {}
C {iopin.sym} -160 -260 0 0 {name=p1 lab=vdd}
C {iopin.sym} -40 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} 80 -260 0 0 {name=p3 lab=ib}
C {ipin.sym} 200 -260 0 0 {name=p4 lab=sin}
C {ipin.sym} 320 -260 0 0 {name=p5 lab=en}
C {ipin.sym} 440 -260 0 0 {name=p6 lab=tx}
C {iopin.sym} 560 -260 0 0 {name=p7 lab=e}
C {stim_core.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} 0 -140 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 140 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -80 -100 0 0 {name=l3 lab=ib}
C {lab_pin.sym} -80 -80 0 0 {name=l4 lab=sin}
C {lab_pin.sym} -80 -60 0 0 {name=l5 lab=en}
C {lab_pin.sym} -80 -40 0 0 {name=l6 lab=tx}
C {lab_pin.sym} -80 -20 0 0 {name=l7 lab=fb}
C {lab_pin.sym} 80 -80 0 1 {name=l8 lab=e}
C {lab_pin.sym} 80 -60 0 1 {name=l9 lab=fb}
T {sel and fb joined: unity-gain follower, sensed at e while tx is closed (loop_stim opens it here)} -200 180 0 0 0.2 0.2 {}
T {en = 0, tx = 0 is the safe state: no current from vdd or ib, e left to the electrode} -200 210 0 0 0.2 0.2 {}
