v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stage2_prel.sch: tracked PMOS pseudo-resistor element} -200 -460 0 0 0.4 0.4 {}
C {iopin.sym} -180 -380 0 0 {name=p1 lab=a}
C {iopin.sym} -180 -350 0 0 {name=p2 lab=b}
C {iopin.sym} -180 -320 0 0 {name=p3 lab=vdd}
C {iopin.sym} -180 -290 0 0 {name=p4 lab=vss}
C {ipin.sym} -180 -260 0 0 {name=p5 lab=nref}
C {ipin.sym} -180 -230 0 0 {name=p6 lab=pref}
T {halves share source m; gate g = m - Vsg of MR at I1} -200 -160 0 0 0.2 0.2 {}
T {nA follower keeps g and the well on m at 1 kHz} -200 -135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MA l=80u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=g}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=m}
C {lab_pin.sym} 20 0 0 1 {name=l10 lab=q}
T {W/L = 0.3/80: 1/2100 of MR, 7 pS an element} 60 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 150 0 0 {name=MB l=80u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 180 0 1 {name=l11 lab=b}
C {lab_pin.sym} -20 150 0 0 {name=l12 lab=g}
C {lab_pin.sym} 20 120 0 1 {name=l13 lab=m}
C {lab_pin.sym} 20 150 0 1 {name=l14 lab=q}
T {matched to MA; well on q, not m} 60 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MF l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l15 lab=p}
C {lab_pin.sym} 380 0 0 0 {name=l16 lab=m}
C {lab_pin.sym} 420 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l18 lab=vss}
T {follower, p = m - Vgs} 460 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 150 0 0 {name=MD1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 180 0 1 {name=l19 lab=p}
C {lab_pin.sym} 380 150 0 0 {name=l20 lab=q}
C {lab_pin.sym} 420 120 0 1 {name=l21 lab=q}
C {lab_pin.sym} 420 150 0 1 {name=l22 lab=vss}
T {matched to MF, same source and body, q = m} 460 130 0 0 0.25 0.25 {}
T {The chain shifts down from m and back up, so it holds q and g on m up to the top rail.
At the bottom rail p stops at vss, q and g stay high and the element turns off,
so an overload never lets the stack re-centre the input.} 460 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 150 0 0 {name=MK l=4u w=3u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 120 0 1 {name=l43 lab=p}
C {lab_pin.sym} 1180 150 0 0 {name=l44 lab=nref}
C {lab_pin.sym} 1220 180 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1220 150 0 1 {name=l46 lab=vss}
T {sink 6 x I1, three units of MNY: 3 x I1 each in MF and MD1} 1260 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=MR l=2u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 1 {name=l23 lab=g}
C {lab_pin.sym} 380 300 0 0 {name=l24 lab=g}
C {lab_pin.sym} 420 270 0 1 {name=l25 lab=q}
C {lab_pin.sym} 420 300 0 1 {name=l26 lab=q}
T {replica, sets element Vsg} 460 280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MS l=8u w=0.8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l27 lab=q}
C {lab_pin.sym} 780 0 0 0 {name=l28 lab=pref}
C {lab_pin.sym} 820 -30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l30 lab=vdd}
T {source 4 x I1, two units of MPY: MN's I1 never takes all of it} 860 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 150 0 0 {name=MN l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 120 0 1 {name=l31 lab=g}
C {lab_pin.sym} 780 150 0 0 {name=l32 lab=nref}
C {lab_pin.sym} 820 180 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 820 150 0 1 {name=l34 lab=vss}
T {sink I1 ~ 0.55 nA} 860 130 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 800 330 0 0 {name=CM model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 800 300 0 1 {name=l35 lab=m}
C {lab_pin.sym} 800 360 0 1 {name=l36 lab=vss}
T {short net} 830 320 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 330 0 0 {name=CA model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 1000 300 0 1 {name=l37 lab=a}
C {lab_pin.sym} 1000 360 0 1 {name=l38 lab=vss}
T {short net} 1030 320 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 800 480 0 0 {name=CQ model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 800 450 0 1 {name=l39 lab=q}
C {lab_pin.sym} 800 510 0 1 {name=l40 lab=vss}
T {n-well of MA, MB, MR} 830 470 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 480 0 0 {name=CP model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 450 0 1 {name=l41 lab=p}
C {lab_pin.sym} 1000 510 0 1 {name=l42 lab=vss}
T {short net} 1030 470 0 0 0.25 0.25 {}
