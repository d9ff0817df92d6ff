v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stim_core.sch: class-AB stimulation buffer, tx switch and feedback selector} 0 -400 0 0 0.5 0.5 {}
C {iopin.sym} 40 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} 160 -300 0 0 {name=p2 lab=vss}
C {ipin.sym} 280 -300 0 0 {name=p3 lab=ib}
C {ipin.sym} 400 -300 0 0 {name=p4 lab=sin}
C {ipin.sym} 520 -300 0 0 {name=p5 lab=en}
C {ipin.sym} 640 -300 0 0 {name=p6 lab=tx}
C {iopin.sym} 760 -300 0 0 {name=p7 lab=e}
C {opin.sym} 880 -300 0 0 {name=p8 lab=sel}
C {ipin.sym} 1000 -300 0 0 {name=p9 lab=fb}
T {logic complements (3.3 V inputs from the level shifters)} 0 -220 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -100 0 0 {name=MIE1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l1 lab=enb}
C {lab_pin.sym} 80 -100 0 0 {name=l2 lab=en}
C {lab_pin.sym} 120 -70 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 120 -100 0 1 {name=l4 lab=vss}
T {0.5/0.45: enb drives three small gates} 40 -40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -100 0 0 {name=MIE2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 380 -100 0 0 {name=l6 lab=en}
C {lab_pin.sym} 420 -70 0 1 {name=l7 lab=enb}
C {lab_pin.sym} 420 -100 0 1 {name=l8 lab=vdd}
T {1/0.4: as MIE1} 340 -40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -100 0 0 {name=MIT1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 1 {name=l9 lab=txb}
C {lab_pin.sym} 680 -100 0 0 {name=l10 lab=tx}
C {lab_pin.sym} 720 -70 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 720 -100 0 1 {name=l12 lab=vss}
T {2/0.45: txb drives MTP1's 20 um} 640 -40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -100 0 0 {name=MIT2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 980 -100 0 0 {name=l14 lab=tx}
C {lab_pin.sym} 1020 -70 0 1 {name=l15 lab=txb}
C {lab_pin.sym} 1020 -100 0 1 {name=l16 lab=vdd}
T {4/0.4: edges of a few ns} 940 -40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -100 0 0 {name=MIT3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 1 {name=l17 lab=txd}
C {lab_pin.sym} 1280 -100 0 0 {name=l18 lab=txb}
C {lab_pin.sym} 1320 -70 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1320 -100 0 1 {name=l20 lab=vss}
T {2/0.45: txd beside txb, so that} 1240 -40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -100 0 0 {name=MIT4 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1580 -100 0 0 {name=l22 lab=txb}
C {lab_pin.sym} 1620 -70 0 1 {name=l23 lab=txd}
C {lab_pin.sym} 1620 -100 0 1 {name=l24 lab=vdd}
T {4/0.4: both halves of tx switch together} 1540 -40 0 0 0.18 0.18 {}
T {bias from ib (1 uA), off with en low} 0 80 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 200 0 0 {name=MSW l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l25 lab=ib}
C {lab_pin.sym} 80 200 0 0 {name=l26 lab=en}
C {lab_pin.sym} 120 230 0 1 {name=l27 lab=nb}
C {lab_pin.sym} 120 200 0 1 {name=l28 lab=vss}
T {1/0.45: ib open when disabled: 0 A} 40 260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MB0 l=4u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l29 lab=nb}
C {lab_pin.sym} 380 200 0 0 {name=l30 lab=nb}
C {lab_pin.sym} 420 230 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=l32 lab=vss}
T {4/4, 4 units: ib diode, 1 uA} 340 260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 200 0 0 {name=MDN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l33 lab=nb}
C {lab_pin.sym} 680 200 0 0 {name=l34 lab=enb}
C {lab_pin.sym} 720 230 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 720 200 0 1 {name=l36 lab=vss}
T {0.5/0.45: mirrors off when disabled} 640 260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=MTN l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l37 lab=tn}
C {lab_pin.sym} 980 200 0 0 {name=l38 lab=nb}
C {lab_pin.sym} 1020 230 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1020 200 0 1 {name=l40 lab=vss}
T {1/4, 1 unit: n tail 0.25 uA} 940 260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 200 0 0 {name=M9 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l41 lab=m9}
C {lab_pin.sym} 1280 200 0 0 {name=l42 lab=nb}
C {lab_pin.sym} 1320 230 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1320 200 0 1 {name=l44 lab=vss}
T {1/4: fold sink 0.24 uA} 1240 260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 200 0 0 {name=M10 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l45 lab=m10}
C {lab_pin.sym} 1580 200 0 0 {name=l46 lab=nb}
C {lab_pin.sym} 1620 230 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1620 200 0 1 {name=l48 lab=vss}
T {1/4: fold sink 0.24 uA} 1540 260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 200 0 0 {name=MB8 l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 170 0 1 {name=l49 lab=vbp}
C {lab_pin.sym} 1880 200 0 0 {name=l50 lab=nb}
C {lab_pin.sym} 1920 230 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1920 200 0 1 {name=l52 lab=vss}
T {0.5/8: 0.06 uA into MPD} 1840 260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 200 0 0 {name=MB5 l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 170 0 1 {name=l53 lab=vabp}
C {lab_pin.sym} 2180 200 0 0 {name=l54 lab=nb}
C {lab_pin.sym} 2220 230 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 2220 200 0 1 {name=l56 lab=vss}
T {0.5/8: 0.06 uA, class-AB stack} 2140 260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 200 0 0 {name=MB7 l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 170 0 1 {name=l57 lab=vbpc}
C {lab_pin.sym} 2480 200 0 0 {name=l58 lab=nb}
C {lab_pin.sym} 2520 230 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 2520 200 0 1 {name=l60 lab=vss}
T {0.5/8: 0.06 uA, p cascode bias} 2440 260 0 0 0.18 0.18 {}
T {p side of the bias} 0 380 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 500 0 0 {name=MPD l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 470 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 80 500 0 0 {name=l62 lab=vbp}
C {lab_pin.sym} 120 530 0 1 {name=l63 lab=vbp}
C {lab_pin.sym} 120 500 0 1 {name=l64 lab=vdd}
T {1/4: p mirror diode, 0.06 uA} 40 560 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 500 0 0 {name=MDP1 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 380 500 0 0 {name=l66 lab=en}
C {lab_pin.sym} 420 530 0 1 {name=l67 lab=vbp}
C {lab_pin.sym} 420 500 0 1 {name=l68 lab=vdd}
T {0.5/0.4: p mirrors off when disabled} 340 560 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 500 0 0 {name=MTP l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 470 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 680 500 0 0 {name=l70 lab=vbp}
C {lab_pin.sym} 720 530 0 1 {name=l71 lab=tp}
C {lab_pin.sym} 720 500 0 1 {name=l72 lab=vdd}
T {4/4: p tail 0.22 uA} 640 560 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 500 0 0 {name=MB6 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 470 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 980 500 0 0 {name=l74 lab=vbp}
C {lab_pin.sym} 1020 530 0 1 {name=l75 lab=vabn}
C {lab_pin.sym} 1020 500 0 1 {name=l76 lab=vdd}
T {1/4: 0.06 uA, class-AB stack} 940 560 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 500 0 0 {name=MB9 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 470 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1280 500 0 0 {name=l78 lab=vbp}
C {lab_pin.sym} 1320 530 0 1 {name=l79 lab=vbnc}
C {lab_pin.sym} 1320 500 0 1 {name=l80 lab=vdd}
T {1/4: 0.06 uA, n cascode bias} 1240 560 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 500 0 0 {name=MB10 l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 470 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1580 500 0 0 {name=l82 lab=vbpc}
C {lab_pin.sym} 1620 530 0 1 {name=l83 lab=vbpc}
C {lab_pin.sym} 1620 500 0 1 {name=l84 lab=vdd}
T {0.5/20: M5, M6 at Vsd 0.3 V} 1540 560 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 500 0 0 {name=MB11 l=16u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 470 0 1 {name=l85 lab=vbnc}
C {lab_pin.sym} 1880 500 0 0 {name=l86 lab=vbnc}
C {lab_pin.sym} 1920 530 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1920 500 0 1 {name=l88 lab=vss}
T {0.5/16: M9, M10 at Vds 0.3 V} 1840 560 0 0 0.18 0.18 {}
T {complementary input pairs: sin 0.5 to 2.5 V at vdd 3.0 V} 0 680 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 800 0 0 {name=M1 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 770 0 1 {name=l89 lab=n5}
C {lab_pin.sym} 80 800 0 0 {name=l90 lab=fb}
C {lab_pin.sym} 120 830 0 1 {name=l91 lab=tn}
C {lab_pin.sym} 120 800 0 1 {name=l92 lab=vss}
T {10/1: weak inversion, 3.7 uS} 40 860 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 800 0 0 {name=M2 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l93 lab=n6}
C {lab_pin.sym} 380 800 0 0 {name=l94 lab=sin}
C {lab_pin.sym} 420 830 0 1 {name=l95 lab=tn}
C {lab_pin.sym} 420 800 0 1 {name=l96 lab=vss}
T {10/1: weak inversion, 3.7 uS} 340 860 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 800 0 0 {name=M3 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 770 0 1 {name=l97 lab=tp}
C {lab_pin.sym} 680 800 0 0 {name=l98 lab=fb}
C {lab_pin.sym} 720 830 0 1 {name=l99 lab=m9}
C {lab_pin.sym} 720 800 0 1 {name=l100 lab=tp}
T {20/1: 2.7 uS, body to source} 640 860 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 800 0 0 {name=M4 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=l101 lab=tp}
C {lab_pin.sym} 980 800 0 0 {name=l102 lab=sin}
C {lab_pin.sym} 1020 830 0 1 {name=l103 lab=m10}
C {lab_pin.sym} 1020 800 0 1 {name=l104 lab=tp}
T {20/1: 2.7 uS, body to source} 940 860 0 0 0.18 0.18 {}
T {summing cascode} 0 980 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1100 0 0 {name=M5 l=2u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1070 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 80 1100 0 0 {name=l106 lab=x}
C {lab_pin.sym} 120 1130 0 1 {name=l107 lab=n5}
C {lab_pin.sym} 120 1100 0 1 {name=l108 lab=vdd}
T {12/2: summing mirror, 0.25 uA} 40 1160 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1100 0 0 {name=M6 l=2u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1070 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 380 1100 0 0 {name=l110 lab=x}
C {lab_pin.sym} 420 1130 0 1 {name=l111 lab=n6}
C {lab_pin.sym} 420 1100 0 1 {name=l112 lab=vdd}
T {12/2: summing mirror, 0.25 uA} 340 1160 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1100 0 0 {name=M7 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1070 0 1 {name=l113 lab=n5}
C {lab_pin.sym} 680 1100 0 0 {name=l114 lab=vbpc}
C {lab_pin.sym} 720 1130 0 1 {name=l115 lab=x}
C {lab_pin.sym} 720 1100 0 1 {name=l116 lab=vdd}
T {4/1: p cascode} 640 1160 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1100 0 0 {name=M8 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1070 0 1 {name=l117 lab=n6}
C {lab_pin.sym} 980 1100 0 0 {name=l118 lab=vbpc}
C {lab_pin.sym} 1020 1130 0 1 {name=l119 lab=pg}
C {lab_pin.sym} 1020 1100 0 1 {name=l120 lab=vdd}
T {4/1: p cascode} 940 1160 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1100 0 0 {name=M11 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1070 0 1 {name=l121 lab=y}
C {lab_pin.sym} 1280 1100 0 0 {name=l122 lab=vbnc}
C {lab_pin.sym} 1320 1130 0 1 {name=l123 lab=m9}
C {lab_pin.sym} 1320 1100 0 1 {name=l124 lab=vss}
T {2/1: n cascode} 1240 1160 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1100 0 0 {name=M12 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1070 0 1 {name=l125 lab=ng}
C {lab_pin.sym} 1580 1100 0 0 {name=l126 lab=vbnc}
C {lab_pin.sym} 1620 1130 0 1 {name=l127 lab=m10}
C {lab_pin.sym} 1620 1100 0 1 {name=l128 lab=vss}
T {2/1: n cascode} 1540 1160 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 1100 0 0 {name=M13 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 1070 0 1 {name=l129 lab=y}
C {lab_pin.sym} 1880 1100 0 0 {name=l130 lab=vabp}
C {lab_pin.sym} 1920 1130 0 1 {name=l131 lab=x}
C {lab_pin.sym} 1920 1100 0 1 {name=l132 lab=x}
T {2/1: floating source, as M15} 1840 1160 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 1100 0 0 {name=M14 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1070 0 1 {name=l133 lab=x}
C {lab_pin.sym} 2180 1100 0 0 {name=l134 lab=vabn}
C {lab_pin.sym} 2220 1130 0 1 {name=l135 lab=y}
C {lab_pin.sym} 2220 1100 0 1 {name=l136 lab=vss}
T {1/1: floating source, as M16} 2140 1160 0 0 0.18 0.18 {}
T {class-AB control: quiescent set by the replica stacks} 0 1280 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1400 0 0 {name=M15 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1370 0 1 {name=l137 lab=ng}
C {lab_pin.sym} 80 1400 0 0 {name=l138 lab=vabp}
C {lab_pin.sym} 120 1430 0 1 {name=l139 lab=pg}
C {lab_pin.sym} 120 1400 0 1 {name=l140 lab=pg}
T {2/1: class-AB control} 40 1460 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1400 0 0 {name=M16 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1370 0 1 {name=l141 lab=pg}
C {lab_pin.sym} 380 1400 0 0 {name=l142 lab=vabn}
C {lab_pin.sym} 420 1430 0 1 {name=l143 lab=ng}
C {lab_pin.sym} 420 1400 0 1 {name=l144 lab=vss}
T {1/1: class-AB control} 340 1460 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1400 0 0 {name=MB1 l=0.5u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1370 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 680 1400 0 0 {name=l146 lab=pb1}
C {lab_pin.sym} 720 1430 0 1 {name=l147 lab=pb1}
C {lab_pin.sym} 720 1400 0 1 {name=l148 lab=vdd}
T {2.5/0.5: MPO replica, Iq 0.65 uA} 640 1460 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1400 0 0 {name=MB2 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 1 {name=l149 lab=pb1}
C {lab_pin.sym} 980 1400 0 0 {name=l150 lab=vabp}
C {lab_pin.sym} 1020 1430 0 1 {name=l151 lab=vabp}
C {lab_pin.sym} 1020 1400 0 1 {name=l152 lab=pb1}
T {2/1: M15 replica} 940 1460 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1400 0 0 {name=MB4 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1370 0 1 {name=l153 lab=vabn}
C {lab_pin.sym} 1280 1400 0 0 {name=l154 lab=vabn}
C {lab_pin.sym} 1320 1430 0 1 {name=l155 lab=nb3}
C {lab_pin.sym} 1320 1400 0 1 {name=l156 lab=vss}
T {1/1: M16 replica} 1240 1460 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1400 0 0 {name=MB3 l=0.5u w=1.25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1370 0 1 {name=l157 lab=nb3}
C {lab_pin.sym} 1580 1400 0 0 {name=l158 lab=nb3}
C {lab_pin.sym} 1620 1430 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1620 1400 0 1 {name=l160 lab=vss}
T {1.25/0.5: MNO replica, Iq 0.65 uA} 1540 1460 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 1400 0 0 {name=MDP2 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 1370 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 1880 1400 0 0 {name=l162 lab=en}
C {lab_pin.sym} 1920 1430 0 1 {name=l163 lab=pg}
C {lab_pin.sym} 1920 1400 0 1 {name=l164 lab=vdd}
T {0.5/0.4: MPO off when disabled} 1840 1460 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 1400 0 0 {name=MDN2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1370 0 1 {name=l165 lab=ng}
C {lab_pin.sym} 2180 1400 0 0 {name=l166 lab=enb}
C {lab_pin.sym} 2220 1430 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 2220 1400 0 1 {name=l168 lab=vss}
T {0.5/0.45: MNO off when disabled} 2140 1460 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 1400 0 0 {name=MDP3 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1370 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 2480 1400 0 0 {name=l170 lab=en}
C {lab_pin.sym} 2520 1430 0 1 {name=l171 lab=vabp}
C {lab_pin.sym} 2520 1400 0 1 {name=l172 lab=vdd}
T {0.5/0.4: M15 off when disabled, else} 2440 1460 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1400 0 0 {name=MDN3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1370 0 1 {name=l173 lab=vabn}
C {lab_pin.sym} 2780 1400 0 0 {name=l174 lab=enb}
C {lab_pin.sym} 2820 1430 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 2820 1400 0 1 {name=l176 lab=vss}
T {0.5/0.45: M15, M16 pass MDP2's pull} 2740 1460 0 0 0.18 0.18 {}
T {output: 0.65 uA quiescent, over 1 mA at full drive} 0 1580 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1700 0 0 {name=MPO l=0.5u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1670 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 80 1700 0 0 {name=l178 lab=pg}
C {lab_pin.sym} 120 1730 0 1 {name=l179 lab=out}
C {lab_pin.sym} 120 1700 0 1 {name=l180 lab=vdd}
T {20/0.5: 0.33 mA at Vsd 0.2 V} 40 1760 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1700 0 0 {name=MNO l=0.5u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1670 0 1 {name=l181 lab=out}
C {lab_pin.sym} 380 1700 0 0 {name=l182 lab=ng}
C {lab_pin.sym} 420 1730 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 420 1700 0 1 {name=l184 lab=vss}
T {10/0.5: 0.33 mA at Vds 0.2 V} 340 1760 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 700 1700 0 0 {name=CC1 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 700 1670 0 1 {name=l185 lab=n6}
C {lab_pin.sym} 700 1730 0 1 {name=l186 lab=out}
T {0.6 pF: PM 70 deg into 6 kohm} 640 1760 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1700 0 0 {name=CC2 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1670 0 1 {name=l187 lab=m10}
C {lab_pin.sym} 1000 1730 0 1 {name=l188 lab=out}
T {and 10 pF at quiescent} 940 1760 0 0 0.18 0.18 {}
T {tx switch, and the feedback selector (tx high: fb from e; tx low: fb from out)} 0 1880 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 2000 0 0 {name=MTN1 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1970 0 1 {name=l189 lab=out}
C {lab_pin.sym} 80 2000 0 0 {name=l190 lab=txd}
C {lab_pin.sym} 120 2030 0 1 {name=l191 lab=e}
C {lab_pin.sym} 120 2000 0 1 {name=l192 lab=vss}
T {10/0.45: with MTP1, 330 ohm at mid} 40 2060 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2000 0 0 {name=MTP1 l=0.4u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1970 0 1 {name=l193 lab=e}
C {lab_pin.sym} 380 2000 0 0 {name=l194 lab=txb}
C {lab_pin.sym} 420 2030 0 1 {name=l195 lab=out}
C {lab_pin.sym} 420 2000 0 1 {name=l196 lab=vdd}
T {20/0.4: inside the loop, so a drop} 340 2060 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 2000 0 0 {name=MS1N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1970 0 1 {name=l197 lab=e}
C {lab_pin.sym} 680 2000 0 0 {name=l198 lab=txd}
C {lab_pin.sym} 720 2030 0 1 {name=l199 lab=sel}
C {lab_pin.sym} 720 2000 0 1 {name=l200 lab=vss}
T {1/0.45: senses e, gate current only} 640 2060 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 2000 0 0 {name=MS1P l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1970 0 1 {name=l201 lab=sel}
C {lab_pin.sym} 980 2000 0 0 {name=l202 lab=txb}
C {lab_pin.sym} 1020 2030 0 1 {name=l203 lab=e}
C {lab_pin.sym} 1020 2000 0 1 {name=l204 lab=vdd}
T {2/0.4: 5 kohm into 0.2 pF: 150 MHz} 940 2060 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 2000 0 0 {name=MS2N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1970 0 1 {name=l205 lab=out}
C {lab_pin.sym} 1280 2000 0 0 {name=l206 lab=txb}
C {lab_pin.sym} 1320 2030 0 1 {name=l207 lab=sel}
C {lab_pin.sym} 1320 2000 0 1 {name=l208 lab=vss}
T {1/0.45: tx open: fb from out,} 1240 2060 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 2000 0 0 {name=MS2P l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1970 0 1 {name=l209 lab=sel}
C {lab_pin.sym} 1580 2000 0 0 {name=l210 lab=txd}
C {lab_pin.sym} 1620 2030 0 1 {name=l211 lab=out}
C {lab_pin.sym} 1620 2000 0 1 {name=l212 lab=vdd}
T {2/0.4: so out holds sin: no kick} 1540 2060 0 0 0.18 0.18 {}
T {wire loads} 0 2180 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cpara.sym} 100 2300 0 0 {name=CP1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 100 2270 0 1 {name=l213 lab=pg}
C {lab_pin.sym} 100 2330 0 1 {name=l214 lab=vss}
T {pg to MPO} 40 2360 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 400 2300 0 0 {name=CP2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 2270 0 1 {name=l215 lab=ng}
C {lab_pin.sym} 400 2330 0 1 {name=l216 lab=vss}
T {ng to MNO} 340 2360 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 700 2300 0 0 {name=CP3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 700 2270 0 1 {name=l217 lab=out}
C {lab_pin.sym} 700 2330 0 1 {name=l218 lab=vss}
T {out to tx} 640 2360 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1000 2300 0 0 {name=CP4 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1000 2270 0 1 {name=l219 lab=e}
C {lab_pin.sym} 1000 2330 0 1 {name=l220 lab=vss}
T {e to the electrode pad} 940 2360 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1300 2300 0 0 {name=CP5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1300 2270 0 1 {name=l221 lab=sel}
C {lab_pin.sym} 1300 2330 0 1 {name=l222 lab=vss}
T {sel to the pairs} 1240 2360 0 0 0.18 0.18 {}
T {The selector rather than a fixed sense at e: with tx open e sits on the bath and a buffer sensing it} 0 2480 0 0 0.2 0.2 {}
T {would rail; sensing out while tx is open keeps out at sin, so that closing tx (at the bath level) kicks nothing.} 0 2540 0 0 0.2 0.2 {}
T {Feedback at e puts the tx switch inside the loop: the electrode's 83 uA at 8.3 us leaves no drop across it.} 0 2600 0 0 0.2 0.2 {}
