v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stage2_prel.sch: replica-tracked pseudo-resistor element} -200 -460 0 0 0.4 0.4 {}
C {iopin.sym} -180 -380 0 0 {name=p1 lab=a}
C {iopin.sym} -180 -350 0 0 {name=p2 lab=b}
C {iopin.sym} -180 -320 0 0 {name=p3 lab=vdd}
C {iopin.sym} -180 -290 0 0 {name=p4 lab=vss}
C {ipin.sym} -180 -260 0 0 {name=p5 lab=nref}
C {ipin.sym} -180 -230 0 0 {name=p6 lab=pref}
T {halves share source m; gate g = m + Vgs of MD2 at I1} -200 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MA l=20u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l7 lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=g}
C {lab_pin.sym} 20 30 0 1 {name=l9 lab=m}
C {lab_pin.sym} 20 0 0 1 {name=l10 lab=vss}
T {W/L = 0.3/20: 1/667 of MD2 density} 60 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 150 0 0 {name=MB l=20u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l11 lab=b}
C {lab_pin.sym} -20 150 0 0 {name=l12 lab=g}
C {lab_pin.sym} 20 180 0 1 {name=l13 lab=m}
C {lab_pin.sym} 20 150 0 1 {name=l14 lab=vss}
T {matched to MA} 60 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MF l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l16 lab=m}
C {lab_pin.sym} 420 30 0 1 {name=l17 lab=p}
C {lab_pin.sym} 420 0 0 1 {name=l18 lab=vss}
T {follower, p = m - Vgs} 460 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 150 0 0 {name=MD1 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 120 0 1 {name=l19 lab=q}
C {lab_pin.sym} 380 150 0 0 {name=l20 lab=q}
C {lab_pin.sym} 420 180 0 1 {name=l21 lab=p}
C {lab_pin.sym} 420 150 0 1 {name=l22 lab=vss}
T {matched to MF, q = m} 460 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=MD2 l=2u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l23 lab=g}
C {lab_pin.sym} 380 300 0 0 {name=l24 lab=g}
C {lab_pin.sym} 420 330 0 1 {name=l25 lab=q}
C {lab_pin.sym} 420 300 0 1 {name=l26 lab=vss}
T {replica, sets element Vgs} 460 280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MS l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l27 lab=p}
C {lab_pin.sym} 780 0 0 0 {name=l28 lab=nref}
C {lab_pin.sym} 820 30 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l30 lab=vss}
T {sink 2 x I1} 860 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 150 0 0 {name=MP l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 180 0 1 {name=l31 lab=g}
C {lab_pin.sym} 780 150 0 0 {name=l32 lab=pref}
C {lab_pin.sym} 820 120 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 820 150 0 1 {name=l34 lab=vdd}
T {source I1 ~ 85 pA} 860 130 0 0 0.25 0.25 {}
