v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -420 0 0 {name=p1 lab=vddd}
C {iopin.sym} -200 -400 0 0 {name=p2 lab=vdd}
C {iopin.sym} -200 -380 0 0 {name=p3 lab=vss}
C {ipin.sym} -200 -360 0 0 {name=p4 lab=safe}
C {ipin.sym} -200 -340 0 0 {name=p5 lab=a}
C {opin.sym} -200 -320 0 0 {name=p6 lab=y}
T {lsh.sch: 1.2 V to 3.3 V level shifter, forced high by safe} -200 -420 0 0 0.5 0.5 {}
T {y = a in vdd levels when safe is low} -200 -370 0 0 0.3 0.3 {}
T {Latch: sg13_lv inverter on vddd for the complement, wide sg13_hv NMOS pull-downs (their gates see only 1.08 V at ss, 0 C), weak cross-coupled sg13_hv PMOS.} -200 -340 0 0 0.3 0.3 {}
T {safe turns off the latch's PMOS header MPh and pulls x1 low through MNf: y high with no current through the latch} -200 -310 0 0 0.3 0.3 {}
T {input inverter (vddd)} -40 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNi l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ab}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=a}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {sg13_lv at minimum: drives one HV gate (about 2 fF)} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=MPi l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l5 lab=vddd}
C {lab_pin.sym} -20 150 0 1 {name=l6 lab=a}
C {lab_pin.sym} 20 180 0 1 {name=l7 lab=ab}
C {lab_pin.sym} 20 150 0 1 {name=l8 lab=vddd}
T {twice MNi for a balanced threshold} 40 130 0 0 0.2 0.2 {}
T {latch} 260 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l9 lab=x1}
C {lab_pin.sym} 280 0 0 1 {name=l10 lab=a}
C {lab_pin.sym} 320 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l12 lab=vss}
T {wide: at 1.08 V of gate it must overcome MP1 several times over} 340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 150 0 0 {name=MN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 120 0 1 {name=l13 lab=x2}
C {lab_pin.sym} 280 150 0 1 {name=l14 lab=ab}
C {lab_pin.sym} 320 180 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 150 0 1 {name=l16 lab=vss}
T {as MN1} 340 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 300 0 0 {name=MP1 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l17 lab=vh}
C {lab_pin.sym} 280 300 0 1 {name=l18 lab=x2}
C {lab_pin.sym} 320 330 0 1 {name=l19 lab=x1}
C {lab_pin.sym} 320 300 0 1 {name=l20 lab=vdd}
T {weak: long, so that MN1 wins at ss, 0 C} 340 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 450 0 0 {name=MP2 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 420 0 1 {name=l21 lab=vh}
C {lab_pin.sym} 280 450 0 1 {name=l22 lab=x1}
C {lab_pin.sym} 320 480 0 1 {name=l23 lab=x2}
C {lab_pin.sym} 320 450 0 1 {name=l24 lab=vdd}
T {as MP1} 340 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 600 0 0 {name=MPh l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 280 600 0 1 {name=l26 lab=safe}
C {lab_pin.sym} 320 630 0 1 {name=l27 lab=vh}
C {lab_pin.sym} 320 600 0 1 {name=l28 lab=vdd}
T {header: off while safe is high, so that MNf meets no PMOS; wide beside MP1, MP2} 340 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 750 0 0 {name=MNf l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 720 0 1 {name=l29 lab=x1}
C {lab_pin.sym} 280 750 0 1 {name=l30 lab=safe}
C {lab_pin.sym} 320 780 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 320 750 0 1 {name=l32 lab=vss}
T {forces x1 low while safe is high} 340 730 0 0 0.2 0.2 {}
T {output inverter (vdd)} 560 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MNo l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l33 lab=y}
C {lab_pin.sym} 580 0 0 1 {name=l34 lab=x1}
C {lab_pin.sym} 620 30 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l36 lab=vss}
T {into 20 fF} 640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 150 0 0 {name=MPo l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 120 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 580 150 0 1 {name=l38 lab=x1}
C {lab_pin.sym} 620 180 0 1 {name=l39 lab=y}
C {lab_pin.sym} 620 150 0 1 {name=l40 lab=vdd}
T {twice MNo} 640 130 0 0 0.2 0.2 {}
