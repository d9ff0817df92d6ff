v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {colbuf_core.sch: rail-to-rail class-AB column buffer amplifier} 0 -400 0 0 0.5 0.5 {}
C {iopin.sym} 40 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} 160 -300 0 0 {name=p2 lab=vss}
C {ipin.sym} 280 -300 0 0 {name=p3 lab=in}
C {ipin.sym} 400 -300 0 0 {name=p4 lab=ib}
C {opin.sym} 520 -300 0 0 {name=p5 lab=out}
C {ipin.sym} 640 -300 0 0 {name=p6 lab=fb}
T {bias from ib (1 uA)} 0 -220 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -100 0 0 {name=MB0 l=4u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l1 lab=ib}
C {lab_pin.sym} 80 -100 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 120 -70 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 120 -100 0 1 {name=l4 lab=vss}
T {4/4, 4 units: ib diode, 1 uA} 40 -40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -100 0 0 {name=MTN l=4u w=3u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l5 lab=tn}
C {lab_pin.sym} 380 -100 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 420 -70 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 -100 0 1 {name=l8 lab=vss}
T {3 units: n tail 0.75 uA} 340 -40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -100 0 0 {name=M9 l=4u w=6u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 1 {name=l9 lab=m9}
C {lab_pin.sym} 680 -100 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 720 -70 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 720 -100 0 1 {name=l12 lab=vss}
T {6 units: fold sink 1.5 uA, over Cc2 slew current} 640 -40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -100 0 0 {name=M10 l=4u w=6u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l13 lab=m10}
C {lab_pin.sym} 980 -100 0 0 {name=l14 lab=ib}
C {lab_pin.sym} 1020 -70 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1020 -100 0 1 {name=l16 lab=vss}
T {6 units: fold sink 1.5 uA, over Cc2 slew current} 940 -40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -100 0 0 {name=MB8 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 1 {name=l17 lab=vbp}
C {lab_pin.sym} 1280 -100 0 0 {name=l18 lab=ib}
C {lab_pin.sym} 1320 -70 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1320 -100 0 1 {name=l20 lab=vss}
T {1 unit: 0.25 uA into MPD} 1240 -40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -100 0 0 {name=MB5 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 1 {name=l21 lab=vabp}
C {lab_pin.sym} 1580 -100 0 0 {name=l22 lab=ib}
C {lab_pin.sym} 1620 -70 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1620 -100 0 1 {name=l24 lab=vss}
T {1 unit: 0.25 uA, class-AB stack} 1540 -40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -100 0 0 {name=MB7 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -130 0 1 {name=l25 lab=vbpc}
C {lab_pin.sym} 1880 -100 0 0 {name=l26 lab=ib}
C {lab_pin.sym} 1920 -70 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1920 -100 0 1 {name=l28 lab=vss}
T {1 unit: 0.25 uA, p cascode bias} 1840 -40 0 0 0.18 0.18 {}
T {p side of the bias} 0 80 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 200 0 0 {name=MPD l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 80 200 0 0 {name=l30 lab=vbp}
C {lab_pin.sym} 120 230 0 1 {name=l31 lab=vbp}
C {lab_pin.sym} 120 200 0 1 {name=l32 lab=vdd}
T {1/4: p mirror diode, 0.25 uA} 40 260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=MTP l=4u w=3u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 380 200 0 0 {name=l34 lab=vbp}
C {lab_pin.sym} 420 230 0 1 {name=l35 lab=tp}
C {lab_pin.sym} 420 200 0 1 {name=l36 lab=vdd}
T {3 units: p tail 0.75 uA, slews CC2} 340 260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 200 0 0 {name=MB6 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 680 200 0 0 {name=l38 lab=vbp}
C {lab_pin.sym} 720 230 0 1 {name=l39 lab=vabn}
C {lab_pin.sym} 720 200 0 1 {name=l40 lab=vdd}
T {1/4: 0.25 uA, class-AB stack} 640 260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 200 0 0 {name=MB9 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 980 200 0 0 {name=l42 lab=vbp}
C {lab_pin.sym} 1020 230 0 1 {name=l43 lab=vbnc}
C {lab_pin.sym} 1020 200 0 1 {name=l44 lab=vdd}
T {1/4: 0.25 uA, n cascode bias} 940 260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 200 0 0 {name=MB10 l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1280 200 0 0 {name=l46 lab=vbpc}
C {lab_pin.sym} 1320 230 0 1 {name=l47 lab=vbpc}
C {lab_pin.sym} 1320 200 0 1 {name=l48 lab=vdd}
T {0.5/8: M5, M6 at Vsd 0.3 V} 1240 260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 200 0 0 {name=MB11 l=16u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l49 lab=vbnc}
C {lab_pin.sym} 1580 200 0 0 {name=l50 lab=vbnc}
C {lab_pin.sym} 1620 230 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1620 200 0 1 {name=l52 lab=vss}
T {0.5/16: M9, M10 at Vds 0.3 V} 1540 260 0 0 0.18 0.18 {}
T {complementary input pairs: vdd/2 +- 1 V at vdd 3.0 V; moderate inversion (gm/I 16 /V, weak 29 /V) for 1.8 times the slew per GBW} 0 380 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 500 0 0 {name=M1 l=3u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 470 0 1 {name=l53 lab=n5}
C {lab_pin.sym} 80 500 0 0 {name=l54 lab=fb}
C {lab_pin.sym} 120 530 0 1 {name=l55 lab=tn}
C {lab_pin.sym} 120 500 0 1 {name=l56 lab=vss}
T {3/3: moderate inversion, 6.0 uS at 0.38 uA} 40 560 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 500 0 0 {name=M2 l=3u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l57 lab=n6}
C {lab_pin.sym} 380 500 0 0 {name=l58 lab=in}
C {lab_pin.sym} 420 530 0 1 {name=l59 lab=tn}
C {lab_pin.sym} 420 500 0 1 {name=l60 lab=vss}
T {3/3: moderate inversion, 6.0 uS at 0.38 uA} 340 560 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 500 0 0 {name=M3 l=3u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 470 0 1 {name=l61 lab=tp}
C {lab_pin.sym} 680 500 0 0 {name=l62 lab=fb}
C {lab_pin.sym} 720 530 0 1 {name=l63 lab=m9}
C {lab_pin.sym} 720 500 0 1 {name=l64 lab=tp}
T {6/3: 5.2 uS at 0.40 uA, body to source} 640 560 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 500 0 0 {name=M4 l=3u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 470 0 1 {name=l65 lab=tp}
C {lab_pin.sym} 980 500 0 0 {name=l66 lab=in}
C {lab_pin.sym} 1020 530 0 1 {name=l67 lab=m10}
C {lab_pin.sym} 1020 500 0 1 {name=l68 lab=tp}
T {6/3: 5.2 uS at 0.40 uA, body to source} 940 560 0 0 0.18 0.18 {}
T {summing cascode} 0 680 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 800 0 0 {name=M5 l=2u w=24u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 770 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 80 800 0 0 {name=l70 lab=x}
C {lab_pin.sym} 120 830 0 1 {name=l71 lab=n5}
C {lab_pin.sym} 120 800 0 1 {name=l72 lab=vdd}
T {24/2: summing mirror, 1.25 uA} 40 860 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 800 0 0 {name=M6 l=2u w=24u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 380 800 0 0 {name=l74 lab=x}
C {lab_pin.sym} 420 830 0 1 {name=l75 lab=n6}
C {lab_pin.sym} 420 800 0 1 {name=l76 lab=vdd}
T {24/2: summing mirror, 1.25 uA} 340 860 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 800 0 0 {name=M7 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 770 0 1 {name=l77 lab=n5}
C {lab_pin.sym} 680 800 0 0 {name=l78 lab=vbpc}
C {lab_pin.sym} 720 830 0 1 {name=l79 lab=x}
C {lab_pin.sym} 720 800 0 1 {name=l80 lab=vdd}
T {8/1: p cascode} 640 860 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 800 0 0 {name=M8 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=l81 lab=n6}
C {lab_pin.sym} 980 800 0 0 {name=l82 lab=vbpc}
C {lab_pin.sym} 1020 830 0 1 {name=l83 lab=pg}
C {lab_pin.sym} 1020 800 0 1 {name=l84 lab=vdd}
T {8/1: p cascode} 940 860 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 800 0 0 {name=M11 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 770 0 1 {name=l85 lab=y}
C {lab_pin.sym} 1280 800 0 0 {name=l86 lab=vbnc}
C {lab_pin.sym} 1320 830 0 1 {name=l87 lab=m9}
C {lab_pin.sym} 1320 800 0 1 {name=l88 lab=vss}
T {4/1: n cascode} 1240 860 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 800 0 0 {name=M12 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 1 {name=l89 lab=ng}
C {lab_pin.sym} 1580 800 0 0 {name=l90 lab=vbnc}
C {lab_pin.sym} 1620 830 0 1 {name=l91 lab=m10}
C {lab_pin.sym} 1620 800 0 1 {name=l92 lab=vss}
T {4/1: n cascode} 1540 860 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 800 0 0 {name=M13 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 770 0 1 {name=l93 lab=y}
C {lab_pin.sym} 1880 800 0 0 {name=l94 lab=vabp}
C {lab_pin.sym} 1920 830 0 1 {name=l95 lab=x}
C {lab_pin.sym} 1920 800 0 1 {name=l96 lab=x}
T {4/1: floating source, as M15} 1840 860 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 800 0 0 {name=M14 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 770 0 1 {name=l97 lab=x}
C {lab_pin.sym} 2180 800 0 0 {name=l98 lab=vabn}
C {lab_pin.sym} 2220 830 0 1 {name=l99 lab=y}
C {lab_pin.sym} 2220 800 0 1 {name=l100 lab=vss}
T {2/1: floating source, as M16} 2140 860 0 0 0.18 0.18 {}
T {class-AB control: quiescent set by the replica stacks} 0 980 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1100 0 0 {name=M15 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1070 0 1 {name=l101 lab=ng}
C {lab_pin.sym} 80 1100 0 0 {name=l102 lab=vabp}
C {lab_pin.sym} 120 1130 0 1 {name=l103 lab=pg}
C {lab_pin.sym} 120 1100 0 1 {name=l104 lab=pg}
T {4/1: class-AB control} 40 1160 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1100 0 0 {name=M16 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1070 0 1 {name=l105 lab=pg}
C {lab_pin.sym} 380 1100 0 0 {name=l106 lab=vabn}
C {lab_pin.sym} 420 1130 0 1 {name=l107 lab=ng}
C {lab_pin.sym} 420 1100 0 1 {name=l108 lab=vss}
T {2/1: class-AB control} 340 1160 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1100 0 0 {name=MB1 l=0.5u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1070 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 680 1100 0 0 {name=l110 lab=pb1}
C {lab_pin.sym} 720 1130 0 1 {name=l111 lab=pb1}
C {lab_pin.sym} 720 1100 0 1 {name=l112 lab=vdd}
T {2.5/0.5: MPO replica, Iq 1.3 uA at tt} 640 1160 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1100 0 0 {name=MB2 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1070 0 1 {name=l113 lab=pb1}
C {lab_pin.sym} 980 1100 0 0 {name=l114 lab=vabp}
C {lab_pin.sym} 1020 1130 0 1 {name=l115 lab=vabp}
C {lab_pin.sym} 1020 1100 0 1 {name=l116 lab=pb1}
T {4/1: M15 replica} 940 1160 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1100 0 0 {name=MB4 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1070 0 1 {name=l117 lab=vabn}
C {lab_pin.sym} 1280 1100 0 0 {name=l118 lab=vabn}
C {lab_pin.sym} 1320 1130 0 1 {name=l119 lab=nb3}
C {lab_pin.sym} 1320 1100 0 1 {name=l120 lab=vss}
T {2/1: M16 replica} 1240 1160 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1100 0 0 {name=MB3 l=0.5u w=1.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1070 0 1 {name=l121 lab=nb3}
C {lab_pin.sym} 1580 1100 0 0 {name=l122 lab=nb3}
C {lab_pin.sym} 1620 1130 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1620 1100 0 1 {name=l124 lab=vss}
T {1.25/0.5: MNO replica, Iq 1.3 uA at tt} 1540 1160 0 0 0.18 0.18 {}
T {output and cascoded Miller compensation} 0 1280 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1400 0 0 {name=MPO l=0.5u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1370 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 80 1400 0 0 {name=l126 lab=pg}
C {lab_pin.sym} 120 1430 0 1 {name=l127 lab=out}
C {lab_pin.sym} 120 1400 0 1 {name=l128 lab=vdd}
T {20/0.5: 2 pF at 10 V/us in slew} 40 1460 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1400 0 0 {name=MNO l=0.5u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1370 0 1 {name=l129 lab=out}
C {lab_pin.sym} 380 1400 0 0 {name=l130 lab=ng}
C {lab_pin.sym} 420 1430 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 420 1400 0 1 {name=l132 lab=vss}
T {10/0.5: as MPO} 340 1460 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 700 1400 0 0 {name=CC1 model=cap_cmim w=5.77u l=5.77u m=1 spiceprefix=X}
C {lab_pin.sym} 700 1370 0 1 {name=l133 lab=n6}
C {lab_pin.sym} 700 1430 0 1 {name=l134 lab=out}
T {0.05 pF: steadies the PMOS side in slews (none: +2 uW)} 640 1460 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1400 0 0 {name=CC2 model=cap_cmim w=16.73u l=16.73u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1370 0 1 {name=l135 lab=m10}
C {lab_pin.sym} 1000 1430 0 1 {name=l136 lab=out}
T {0.42 pF: GBW 3.1 MHz ss_cold, PM 69 deg ff_hot} 940 1460 0 0 0.18 0.18 {}
T {wire loads} 0 1580 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cpara.sym} 100 1700 0 0 {name=CP1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 100 1670 0 1 {name=l137 lab=pg}
C {lab_pin.sym} 100 1730 0 1 {name=l138 lab=vss}
T {pg to MPO} 40 1760 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 400 1700 0 0 {name=CP2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 1670 0 1 {name=l139 lab=ng}
C {lab_pin.sym} 400 1730 0 1 {name=l140 lab=vss}
T {ng to MNO} 340 1760 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 700 1700 0 0 {name=CP3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 700 1670 0 1 {name=l141 lab=out}
C {lab_pin.sym} 700 1730 0 1 {name=l142 lab=vss}
T {out to the pad} 640 1760 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1700 0 0 {name=CP4 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1000 1670 0 1 {name=l143 lab=n6}
C {lab_pin.sym} 1000 1730 0 1 {name=l144 lab=vss}
T {n6 to CC1} 940 1760 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1300 1700 0 0 {name=CP5 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1300 1670 0 1 {name=l145 lab=m10}
C {lab_pin.sym} 1300 1730 0 1 {name=l146 lab=vss}
T {m10 to CC2} 1240 1760 0 0 0.18 0.18 {}
