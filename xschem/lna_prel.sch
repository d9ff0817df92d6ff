v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -180 0 0 0 {name=p1 lab=a}
C {iopin.sym} -180 40 0 0 {name=p2 lab=b}
C {iopin.sym} -180 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -180 120 0 0 {name=p4 lab=vss}
C {ipin.sym} -180 160 0 0 {name=p5 lab=nref}
C {ipin.sym} -180 200 0 0 {name=p6 lab=pref}
T {lna_prel.sch: tracked PMOS pseudo-resistor element} -200 -160 0 0 0.4 0.4 {}
T {halves share source m; gate g = m - Vsg of MR at I1} -200 260 0 0 0.2 0.2 {}
T {nA follower keeps g and the well q on m at 1 kHz} -200 285 0 0 0.2 0.2 {}
T {no current enters m: bias noise only moves g - m} -200 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MA l=25u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=g}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=m}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=q}
T {W/L = 0.4/25: 1/625 of MR, ~380 pS an element with q = m} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 150 0 0 {name=MB l=25u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 180 0 1 {name=l5 lab=b}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=g}
C {lab_pin.sym} 20 120 0 1 {name=l7 lab=m}
C {lab_pin.sym} 20 150 0 1 {name=l8 lab=q}
T {matched to MA; well on q = m} 60 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 0 0 0 {name=MF l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 480 0 0 0 {name=l10 lab=m}
C {lab_pin.sym} 520 -30 0 1 {name=l11 lab=p}
C {lab_pin.sym} 520 0 0 1 {name=l12 lab=p}
T {1/4: follower, p = m + Vsg at I1} 560 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 150 0 0 {name=MD1 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 180 0 1 {name=l13 lab=q}
C {lab_pin.sym} 480 150 0 0 {name=l14 lab=q}
C {lab_pin.sym} 520 120 0 1 {name=l15 lab=p}
C {lab_pin.sym} 520 150 0 1 {name=l16 lab=p}
T {1/4, matched to MF: q = m} 560 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 300 0 0 {name=MR l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 330 0 1 {name=l17 lab=g}
C {lab_pin.sym} 480 300 0 0 {name=l18 lab=g}
C {lab_pin.sym} 520 270 0 1 {name=l19 lab=q}
C {lab_pin.sym} 520 300 0 1 {name=l20 lab=q}
T {replica 10/1: weak inversion at I1, sets element Vsg} 560 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MS l=20u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l21 lab=p}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=pref}
C {lab_pin.sym} 1020 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1020 0 0 1 {name=l24 lab=vdd}
T {0.4/20, unit of MPX: 1/50 of the ib diode, 2 x I1 ~ 20 nA} 1060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 150 0 0 {name=MN l=40u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 120 0 1 {name=l25 lab=g}
C {lab_pin.sym} 980 150 0 0 {name=l26 lab=nref}
C {lab_pin.sym} 1020 180 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1020 150 0 1 {name=l28 lab=vss}
T {1/40, unit of MNY: I1 ~ 10 nA; moderate inversion for matching, sigma 1.6 %} 1060 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 330 0 0 {name=CG model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 300 0 1 {name=l29 lab=g}
C {lab_pin.sym} 1000 360 0 1 {name=l30 lab=vss}
T {20 fF: dominant pole of the g, q, m loop; without it the loop rings at 250 kHz once kicked} 1030 310 0 0 0.2 0.2 {}
