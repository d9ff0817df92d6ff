v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=in}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vcm}
C {iopin.sym} -400 160 0 0 {name=p5 lab=ib}
C {opin.sym} -400 200 0 0 {name=p6 lab=out}
C {iopin.sym} -400 240 0 0 {name=p7 lab=fb}
T {lna_core.sch: low-noise first stage, feedback node apart} -400 -200 0 0 0.4 0.4 {}
T {ib diode and tail} 0 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MIB l=4u w=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {W/L = 4/4 ng=4: 1 uA sunk by bias, mirror unit} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 120 0 0 {name=MT0 l=4u w=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l5 lab=tail}
C {lab_pin.sym} -20 120 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 20 90 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 20 120 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 120 0 0 {name=MT1 l=4u w=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 160 150 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 120 120 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 160 90 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 160 120 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 120 0 0 {name=MT2 l=4u w=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 300 150 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 260 120 0 0 {name=l14 lab=ib}
C {lab_pin.sym} 300 90 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 300 120 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 120 0 0 {name=MT3 l=4u w=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 150 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 400 120 0 0 {name=l18 lab=ib}
C {lab_pin.sym} 440 90 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 440 120 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 120 0 0 {name=MT4 l=4u w=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 150 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 540 120 0 0 {name=l22 lab=ib}
C {lab_pin.sym} 580 90 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 580 120 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 120 0 0 {name=MT5 l=4u w=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 150 0 1 {name=l25 lab=tail}
C {lab_pin.sym} 680 120 0 0 {name=l26 lab=ib}
C {lab_pin.sym} 720 90 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 720 120 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 220 0 0 {name=MT6 l=4u w=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l29 lab=tail}
C {lab_pin.sym} -20 220 0 0 {name=l30 lab=ib}
C {lab_pin.sym} 20 190 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 20 220 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 220 0 0 {name=MT7 l=4u w=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 160 250 0 1 {name=l33 lab=tail}
C {lab_pin.sym} 120 220 0 0 {name=l34 lab=ib}
C {lab_pin.sym} 160 190 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 160 220 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 220 0 0 {name=MT8 l=4u w=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 300 250 0 1 {name=l37 lab=tail}
C {lab_pin.sym} 260 220 0 0 {name=l38 lab=ib}
C {lab_pin.sym} 300 190 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 300 220 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 220 0 0 {name=MT9 l=4u w=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 250 0 1 {name=l41 lab=tail}
C {lab_pin.sym} 400 220 0 0 {name=l42 lab=ib}
C {lab_pin.sym} 440 190 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 440 220 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 220 0 0 {name=MT10 l=4u w=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 250 0 1 {name=l45 lab=tail}
C {lab_pin.sym} 540 220 0 0 {name=l46 lab=ib}
C {lab_pin.sym} 580 190 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 580 220 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 220 0 0 {name=MT11 l=4u w=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 250 0 1 {name=l49 lab=tail}
C {lab_pin.sym} 680 220 0 0 {name=l50 lab=ib}
C {lab_pin.sym} 720 190 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 720 220 0 1 {name=l52 lab=vdd}
T {tail 12 x ib = 12 uA: 6 uA a side, gm1 ~ 135 uS at tt} 0 340 0 0 0.2 0.2 {}
T {input pair, bulk to tail} 1000 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=M1_0 l=1u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l53 lab=a}
C {lab_pin.sym} 980 0 0 0 {name=l54 lab=inn}
C {lab_pin.sym} 1020 -30 0 1 {name=l55 lab=tail}
C {lab_pin.sym} 1020 0 0 1 {name=l56 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 120 0 0 {name=M2_0 l=1u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 150 0 1 {name=l57 lab=b}
C {lab_pin.sym} 980 120 0 0 {name=l58 lab=vcm}
C {lab_pin.sym} 1020 90 0 1 {name=l59 lab=tail}
C {lab_pin.sym} 1020 120 0 1 {name=l60 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 0 0 0 {name=M1_1 l=1u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 30 0 1 {name=l61 lab=a}
C {lab_pin.sym} 1120 0 0 0 {name=l62 lab=inn}
C {lab_pin.sym} 1160 -30 0 1 {name=l63 lab=tail}
C {lab_pin.sym} 1160 0 0 1 {name=l64 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 120 0 0 {name=M2_1 l=1u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 150 0 1 {name=l65 lab=b}
C {lab_pin.sym} 1120 120 0 0 {name=l66 lab=vcm}
C {lab_pin.sym} 1160 90 0 1 {name=l67 lab=tail}
C {lab_pin.sym} 1160 120 0 1 {name=l68 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 0 0 0 {name=M1_2 l=1u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 30 0 1 {name=l69 lab=a}
C {lab_pin.sym} 1260 0 0 0 {name=l70 lab=inn}
C {lab_pin.sym} 1300 -30 0 1 {name=l71 lab=tail}
C {lab_pin.sym} 1300 0 0 1 {name=l72 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 120 0 0 {name=M2_2 l=1u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 150 0 1 {name=l73 lab=b}
C {lab_pin.sym} 1260 120 0 0 {name=l74 lab=vcm}
C {lab_pin.sym} 1300 90 0 1 {name=l75 lab=tail}
C {lab_pin.sym} 1300 120 0 1 {name=l76 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 0 0 0 {name=M1_3 l=1u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 30 0 1 {name=l77 lab=a}
C {lab_pin.sym} 1400 0 0 0 {name=l78 lab=inn}
C {lab_pin.sym} 1440 -30 0 1 {name=l79 lab=tail}
C {lab_pin.sym} 1440 0 0 1 {name=l80 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 120 0 0 {name=M2_3 l=1u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 150 0 1 {name=l81 lab=b}
C {lab_pin.sym} 1400 120 0 0 {name=l82 lab=vcm}
C {lab_pin.sym} 1440 90 0 1 {name=l83 lab=tail}
C {lab_pin.sym} 1440 120 0 1 {name=l84 lab=tail}
T {4 x 100/1 ng=10 a side: weak-moderate inversion, gm 114 uS at 4.4 uA (ss_cold); 400 um2 for 1/f} 1000 200 0 0 0.2 0.2 {}
T {nmos loads and mirrors, B = 1} 1000 320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 400 0 0 {name=M3 l=24u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l85 lab=a}
C {lab_pin.sym} 980 400 0 0 {name=l86 lab=a}
C {lab_pin.sym} 1020 430 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1020 400 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 400 0 0 {name=M4 l=24u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 370 0 1 {name=l89 lab=b}
C {lab_pin.sym} 1120 400 0 0 {name=l90 lab=b}
C {lab_pin.sym} 1160 430 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1160 400 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 400 0 0 {name=M5 l=24u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 370 0 1 {name=l93 lab=c5}
C {lab_pin.sym} 1260 400 0 0 {name=l94 lab=a}
C {lab_pin.sym} 1300 430 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1300 400 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 400 0 0 {name=M6 l=24u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 370 0 1 {name=l97 lab=c6}
C {lab_pin.sym} 1400 400 0 0 {name=l98 lab=b}
C {lab_pin.sym} 1440 430 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1440 400 0 1 {name=l100 lab=vss}
T {W/L = 6/24: gm ~ 20 uS at 6 uA, low noise gain; 144 um2 for 1/f} 1000 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 560 0 0 {name=M5C l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 530 0 1 {name=l101 lab=pm}
C {lab_pin.sym} 1260 560 0 0 {name=l102 lab=vbn}
C {lab_pin.sym} 1300 590 0 1 {name=l103 lab=c5}
C {lab_pin.sym} 1300 560 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 560 0 0 {name=M6C l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 530 0 1 {name=l105 lab=out}
C {lab_pin.sym} 1400 560 0 0 {name=l106 lab=vbn}
C {lab_pin.sym} 1440 590 0 1 {name=l107 lab=c6}
C {lab_pin.sym} 1440 560 0 1 {name=l108 lab=vss}
T {cascodes 10/2} 1480 540 0 0 0.2 0.2 {}
T {pmos mirror, wide-swing cascode} 1000 720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 800 0 0 {name=M7 l=16u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 830 0 1 {name=l109 lab=c7}
C {lab_pin.sym} 980 800 0 0 {name=l110 lab=pm}
C {lab_pin.sym} 1020 770 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1020 800 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 800 0 0 {name=M8 l=16u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 830 0 1 {name=l113 lab=c8}
C {lab_pin.sym} 1120 800 0 0 {name=l114 lab=pm}
C {lab_pin.sym} 1160 770 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1160 800 0 1 {name=l116 lab=vdd}
T {W/L = 10/16: gm ~ 15 uS, 160 um2 for 1/f} 1200 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 920 0 0 {name=M7C l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 950 0 1 {name=l117 lab=pm}
C {lab_pin.sym} 980 920 0 0 {name=l118 lab=vbp}
C {lab_pin.sym} 1020 890 0 1 {name=l119 lab=c7}
C {lab_pin.sym} 1020 920 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 920 0 0 {name=M8C l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 950 0 1 {name=l121 lab=out}
C {lab_pin.sym} 1120 920 0 0 {name=l122 lab=vbp}
C {lab_pin.sym} 1160 890 0 1 {name=l123 lab=c8}
C {lab_pin.sym} 1160 920 0 1 {name=l124 lab=vdd}
T {cascodes 20/2} 1200 900 0 0 0.2 0.2 {}
T {cascode bias, 0.25 uA each} 0 520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MBN0 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l125 lab=vbn}
C {lab_pin.sym} -20 600 0 0 {name=l126 lab=ib}
C {lab_pin.sym} 20 570 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l128 lab=vdd}
T {one finger of ib: 0.25 uA} 60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 720 0 0 {name=MBN2 l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l129 lab=vbn}
C {lab_pin.sym} -20 720 0 0 {name=l130 lab=vbn}
C {lab_pin.sym} 20 750 0 1 {name=l131 lab=xbn}
C {lab_pin.sym} 20 720 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 820 0 0 {name=MBN1 l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 790 0 1 {name=l133 lab=xbn}
C {lab_pin.sym} -20 820 0 0 {name=l134 lab=xbn}
C {lab_pin.sym} 20 850 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 20 820 0 1 {name=l136 lab=vss}
T {vbn = 1.67 V: M6 Vds 0.73 V at tt} 60 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 600 0 0 {name=MNR0 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 630 0 1 {name=l137 lab=nr}
C {lab_pin.sym} 280 600 0 0 {name=l138 lab=ib}
C {lab_pin.sym} 320 570 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 320 600 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 720 0 0 {name=MNR1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 690 0 1 {name=l141 lab=nr}
C {lab_pin.sym} 280 720 0 0 {name=l142 lab=nr}
C {lab_pin.sym} 320 750 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 320 720 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 820 0 0 {name=MBP0 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 790 0 1 {name=l145 lab=vbp}
C {lab_pin.sym} 280 820 0 0 {name=l146 lab=nr}
C {lab_pin.sym} 320 850 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 320 820 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 600 0 0 {name=MBP1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 630 0 1 {name=l149 lab=xbp}
C {lab_pin.sym} 480 600 0 0 {name=l150 lab=xbp}
C {lab_pin.sym} 520 570 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 520 600 0 1 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 720 0 0 {name=MBP2 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 750 0 1 {name=l153 lab=vbp}
C {lab_pin.sym} 480 720 0 0 {name=l154 lab=vbp}
C {lab_pin.sym} 520 690 0 1 {name=l155 lab=xbp}
C {lab_pin.sym} 520 720 0 1 {name=l156 lab=vdd}
T {vdd - vbp = 1.7 V: M8 Vsd 0.6 V at tt} 560 700 0 0 0.2 0.2 {}
T {pseudo-resistor replica bias: ib / 40 / 192 / 40 = 3.3 pA} 2000 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MPA0 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l157 lab=na}
C {lab_pin.sym} 1980 0 0 0 {name=l158 lab=ib}
C {lab_pin.sym} 2020 -30 0 1 {name=l159 lab=mpa_1}
C {lab_pin.sym} 2020 0 0 1 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 80 0 0 {name=MPA1 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 110 0 1 {name=l161 lab=mpa_1}
C {lab_pin.sym} 1980 80 0 0 {name=l162 lab=ib}
C {lab_pin.sym} 2020 50 0 1 {name=l163 lab=mpa_2}
C {lab_pin.sym} 2020 80 0 1 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 160 0 0 {name=MPA2 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 190 0 1 {name=l165 lab=mpa_2}
C {lab_pin.sym} 1980 160 0 0 {name=l166 lab=ib}
C {lab_pin.sym} 2020 130 0 1 {name=l167 lab=mpa_3}
C {lab_pin.sym} 2020 160 0 1 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 240 0 0 {name=MPA3 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l169 lab=mpa_3}
C {lab_pin.sym} 1980 240 0 0 {name=l170 lab=ib}
C {lab_pin.sym} 2020 210 0 1 {name=l171 lab=mpa_4}
C {lab_pin.sym} 2020 240 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 320 0 0 {name=MPA4 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 350 0 1 {name=l173 lab=mpa_4}
C {lab_pin.sym} 1980 320 0 0 {name=l174 lab=ib}
C {lab_pin.sym} 2020 290 0 1 {name=l175 lab=mpa_5}
C {lab_pin.sym} 2020 320 0 1 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 400 0 0 {name=MPA5 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 430 0 1 {name=l177 lab=mpa_5}
C {lab_pin.sym} 1980 400 0 0 {name=l178 lab=ib}
C {lab_pin.sym} 2020 370 0 1 {name=l179 lab=mpa_6}
C {lab_pin.sym} 2020 400 0 1 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 480 0 0 {name=MPA6 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 510 0 1 {name=l181 lab=mpa_6}
C {lab_pin.sym} 1980 480 0 0 {name=l182 lab=ib}
C {lab_pin.sym} 2020 450 0 1 {name=l183 lab=mpa_7}
C {lab_pin.sym} 2020 480 0 1 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 560 0 0 {name=MPA7 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 590 0 1 {name=l185 lab=mpa_7}
C {lab_pin.sym} 1980 560 0 0 {name=l186 lab=ib}
C {lab_pin.sym} 2020 530 0 1 {name=l187 lab=mpa_8}
C {lab_pin.sym} 2020 560 0 1 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 640 0 0 {name=MPA8 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 670 0 1 {name=l189 lab=mpa_8}
C {lab_pin.sym} 1980 640 0 0 {name=l190 lab=ib}
C {lab_pin.sym} 2020 610 0 1 {name=l191 lab=mpa_9}
C {lab_pin.sym} 2020 640 0 1 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 720 0 0 {name=MPA9 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 750 0 1 {name=l193 lab=mpa_9}
C {lab_pin.sym} 1980 720 0 0 {name=l194 lab=ib}
C {lab_pin.sym} 2020 690 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 2020 720 0 1 {name=l196 lab=vdd}
T {10 in series: 1 uA / 40 = 25 nA} 2060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 0 0 0 {name=MNA l=4u w=16u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l197 lab=na}
C {lab_pin.sym} 2180 0 0 0 {name=l198 lab=na}
C {lab_pin.sym} 2220 30 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 2220 0 0 1 {name=l200 lab=vss}
T {ng=16 unit fingers} 2260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 120 0 0 {name=MNB0 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 90 0 1 {name=l201 lab=pc}
C {lab_pin.sym} 2180 120 0 0 {name=l202 lab=na}
C {lab_pin.sym} 2220 150 0 1 {name=l203 lab=mnb_1}
C {lab_pin.sym} 2220 120 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 200 0 0 {name=MNB1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 170 0 1 {name=l205 lab=mnb_1}
C {lab_pin.sym} 2180 200 0 0 {name=l206 lab=na}
C {lab_pin.sym} 2220 230 0 1 {name=l207 lab=mnb_2}
C {lab_pin.sym} 2220 200 0 1 {name=l208 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 280 0 0 {name=MNB2 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 250 0 1 {name=l209 lab=mnb_2}
C {lab_pin.sym} 2180 280 0 0 {name=l210 lab=na}
C {lab_pin.sym} 2220 310 0 1 {name=l211 lab=mnb_3}
C {lab_pin.sym} 2220 280 0 1 {name=l212 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 360 0 0 {name=MNB3 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 330 0 1 {name=l213 lab=mnb_3}
C {lab_pin.sym} 2180 360 0 0 {name=l214 lab=na}
C {lab_pin.sym} 2220 390 0 1 {name=l215 lab=mnb_4}
C {lab_pin.sym} 2220 360 0 1 {name=l216 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 440 0 0 {name=MNB4 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 410 0 1 {name=l217 lab=mnb_4}
C {lab_pin.sym} 2180 440 0 0 {name=l218 lab=na}
C {lab_pin.sym} 2220 470 0 1 {name=l219 lab=mnb_5}
C {lab_pin.sym} 2220 440 0 1 {name=l220 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 520 0 0 {name=MNB5 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 490 0 1 {name=l221 lab=mnb_5}
C {lab_pin.sym} 2180 520 0 0 {name=l222 lab=na}
C {lab_pin.sym} 2220 550 0 1 {name=l223 lab=mnb_6}
C {lab_pin.sym} 2220 520 0 1 {name=l224 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 600 0 0 {name=MNB6 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 570 0 1 {name=l225 lab=mnb_6}
C {lab_pin.sym} 2180 600 0 0 {name=l226 lab=na}
C {lab_pin.sym} 2220 630 0 1 {name=l227 lab=mnb_7}
C {lab_pin.sym} 2220 600 0 1 {name=l228 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 680 0 0 {name=MNB7 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 650 0 1 {name=l229 lab=mnb_7}
C {lab_pin.sym} 2180 680 0 0 {name=l230 lab=na}
C {lab_pin.sym} 2220 710 0 1 {name=l231 lab=mnb_8}
C {lab_pin.sym} 2220 680 0 1 {name=l232 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 760 0 0 {name=MNB8 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 730 0 1 {name=l233 lab=mnb_8}
C {lab_pin.sym} 2180 760 0 0 {name=l234 lab=na}
C {lab_pin.sym} 2220 790 0 1 {name=l235 lab=mnb_9}
C {lab_pin.sym} 2220 760 0 1 {name=l236 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 840 0 0 {name=MNB9 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 810 0 1 {name=l237 lab=mnb_9}
C {lab_pin.sym} 2180 840 0 0 {name=l238 lab=na}
C {lab_pin.sym} 2220 870 0 1 {name=l239 lab=mnb_10}
C {lab_pin.sym} 2220 840 0 1 {name=l240 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 920 0 0 {name=MNB10 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 890 0 1 {name=l241 lab=mnb_10}
C {lab_pin.sym} 2180 920 0 0 {name=l242 lab=na}
C {lab_pin.sym} 2220 950 0 1 {name=l243 lab=mnb_11}
C {lab_pin.sym} 2220 920 0 1 {name=l244 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 1000 0 0 {name=MNB11 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 970 0 1 {name=l245 lab=mnb_11}
C {lab_pin.sym} 2180 1000 0 0 {name=l246 lab=na}
C {lab_pin.sym} 2220 1030 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 2220 1000 0 1 {name=l248 lab=vss}
T {12 in series: 25 nA / 192 = 130 pA} 2260 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=MPC l=16u w=16u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 1 {name=l249 lab=pc}
C {lab_pin.sym} 2380 0 0 0 {name=l250 lab=pc}
C {lab_pin.sym} 2420 -30 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} 2420 0 0 1 {name=l252 lab=vdd}
T {ng=8, 256 um2: 1/f of the shared gate} 2460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 0 0 0 {name=MPZ0 l=16u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 30 0 1 {name=l253 lab=z}
C {lab_pin.sym} 2580 0 0 0 {name=l254 lab=pc}
C {lab_pin.sym} 2620 -30 0 1 {name=l255 lab=mpz_1}
C {lab_pin.sym} 2620 0 0 1 {name=l256 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 80 0 0 {name=MPZ1 l=16u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 110 0 1 {name=l257 lab=mpz_1}
C {lab_pin.sym} 2580 80 0 0 {name=l258 lab=pc}
C {lab_pin.sym} 2620 50 0 1 {name=l259 lab=mpz_2}
C {lab_pin.sym} 2620 80 0 1 {name=l260 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 160 0 0 {name=MPZ2 l=16u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 190 0 1 {name=l261 lab=mpz_2}
C {lab_pin.sym} 2580 160 0 0 {name=l262 lab=pc}
C {lab_pin.sym} 2620 130 0 1 {name=l263 lab=mpz_3}
C {lab_pin.sym} 2620 160 0 1 {name=l264 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 240 0 0 {name=MPZ3 l=16u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 270 0 1 {name=l265 lab=mpz_3}
C {lab_pin.sym} 2580 240 0 0 {name=l266 lab=pc}
C {lab_pin.sym} 2620 210 0 1 {name=l267 lab=mpz_4}
C {lab_pin.sym} 2620 240 0 1 {name=l268 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 320 0 0 {name=MPZ4 l=16u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 350 0 1 {name=l269 lab=mpz_4}
C {lab_pin.sym} 2580 320 0 0 {name=l270 lab=pc}
C {lab_pin.sym} 2620 290 0 1 {name=l271 lab=vdd}
C {lab_pin.sym} 2620 320 0 1 {name=l272 lab=vdd}
T {copy of a source: 3.3 pA} 2660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 480 0 0 {name=MNZ l=40u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 450 0 1 {name=l273 lab=z}
C {lab_pin.sym} 2580 480 0 0 {name=l274 lab=z}
C {lab_pin.sym} 2620 510 0 1 {name=l275 lab=lv}
C {lab_pin.sym} 2620 480 0 1 {name=l276 lab=vss}
T {sink reference, 80 um2} 2660 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 480 0 0 {name=CZ model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 450 0 1 {name=l277 lab=z}
C {lab_pin.sym} 2800 510 0 1 {name=l278 lab=lv}
T {0.5 pF: filters reference noise above ~30 Hz} 2830 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 600 0 0 {name=MF l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l279 lab=vdd}
C {lab_pin.sym} 2380 600 0 0 {name=l280 lab=vcm}
C {lab_pin.sym} 2420 630 0 1 {name=l281 lab=lv}
C {lab_pin.sym} 2420 600 0 1 {name=l282 lab=vss}
T {follower: lv = vcm - 0.65 V, so sources and sinks} 2460 580 0 0 0.2 0.2 {}
T {see about the same drain voltages (pA leakage)} 2460 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 720 0 0 {name=MFB l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 690 0 1 {name=l283 lab=lv}
C {lab_pin.sym} 2380 720 0 0 {name=l284 lab=na}
C {lab_pin.sym} 2420 750 0 1 {name=l285 lab=vss}
C {lab_pin.sym} 2420 720 0 1 {name=l286 lab=vss}
T {1.6 nA} 2460 700 0 0 0.2 0.2 {}
T {pseudo-resistor stack fb -> inn: 4 symmetric elements, 4 GOhm each} 3200 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 0 0 0 {name=MRA0 l=4.15u w=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 30 0 1 {name=l287 lab=fb}
C {lab_pin.sym} 3180 0 0 0 {name=l288 lab=g0}
C {lab_pin.sym} 3220 -30 0 1 {name=l289 lab=s0}
C {lab_pin.sym} 3220 0 0 1 {name=l290 lab=s0}
C {sg13g2_pr/sg13_hv_pmos.sym} 3340 0 0 0 {name=MRB0 l=4.15u w=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3360 30 0 1 {name=l291 lab=r1}
C {lab_pin.sym} 3320 0 0 0 {name=l292 lab=g0}
C {lab_pin.sym} 3360 -30 0 1 {name=l293 lab=s0}
C {lab_pin.sym} 3360 0 0 1 {name=l294 lab=s0}
C {sg13g2_pr/sg13_hv_pmos.sym} 3480 0 0 0 {name=MRR0_0 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3500 30 0 1 {name=l295 lab=g0}
C {lab_pin.sym} 3460 0 0 0 {name=l296 lab=g0}
C {lab_pin.sym} 3500 -30 0 1 {name=l297 lab=mrr0__1}
C {lab_pin.sym} 3500 0 0 1 {name=l298 lab=s0}
C {sg13g2_pr/sg13_hv_pmos.sym} 3480 80 0 0 {name=MRR0_1 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3500 110 0 1 {name=l299 lab=mrr0__1}
C {lab_pin.sym} 3460 80 0 0 {name=l300 lab=g0}
C {lab_pin.sym} 3500 50 0 1 {name=l301 lab=s0}
C {lab_pin.sym} 3500 80 0 1 {name=l302 lab=s0}
C {sg13g2_pr/sg13_hv_pmos.sym} 3620 0 0 0 {name=MPS0_0 l=16u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3640 30 0 1 {name=l303 lab=s0}
C {lab_pin.sym} 3600 0 0 0 {name=l304 lab=pc}
C {lab_pin.sym} 3640 -30 0 1 {name=l305 lab=mps0__1}
C {lab_pin.sym} 3640 0 0 1 {name=l306 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3620 80 0 0 {name=MPS0_1 l=16u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3640 110 0 1 {name=l307 lab=mps0__1}
C {lab_pin.sym} 3600 80 0 0 {name=l308 lab=pc}
C {lab_pin.sym} 3640 50 0 1 {name=l309 lab=mps0__2}
C {lab_pin.sym} 3640 80 0 1 {name=l310 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3620 160 0 0 {name=MPS0_2 l=16u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3640 190 0 1 {name=l311 lab=mps0__2}
C {lab_pin.sym} 3600 160 0 0 {name=l312 lab=pc}
C {lab_pin.sym} 3640 130 0 1 {name=l313 lab=mps0__3}
C {lab_pin.sym} 3640 160 0 1 {name=l314 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3620 240 0 0 {name=MPS0_3 l=16u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3640 270 0 1 {name=l315 lab=mps0__3}
C {lab_pin.sym} 3600 240 0 0 {name=l316 lab=pc}
C {lab_pin.sym} 3640 210 0 1 {name=l317 lab=mps0__4}
C {lab_pin.sym} 3640 240 0 1 {name=l318 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3620 320 0 0 {name=MPS0_4 l=16u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3640 350 0 1 {name=l319 lab=mps0__4}
C {lab_pin.sym} 3600 320 0 0 {name=l320 lab=pc}
C {lab_pin.sym} 3640 290 0 1 {name=l321 lab=vdd}
C {lab_pin.sym} 3640 320 0 1 {name=l322 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3340 200 0 0 {name=MNS0 l=40u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3360 170 0 1 {name=l323 lab=g0}
C {lab_pin.sym} 3320 200 0 0 {name=l324 lab=z}
C {lab_pin.sym} 3360 230 0 1 {name=l325 lab=lv}
C {lab_pin.sym} 3360 200 0 1 {name=l326 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 0 0 0 {name=MRA1 l=4.15u w=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 30 0 1 {name=l327 lab=r1}
C {lab_pin.sym} 3880 0 0 0 {name=l328 lab=g1}
C {lab_pin.sym} 3920 -30 0 1 {name=l329 lab=s1}
C {lab_pin.sym} 3920 0 0 1 {name=l330 lab=s1}
C {sg13g2_pr/sg13_hv_pmos.sym} 4040 0 0 0 {name=MRB1 l=4.15u w=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4060 30 0 1 {name=l331 lab=r2}
C {lab_pin.sym} 4020 0 0 0 {name=l332 lab=g1}
C {lab_pin.sym} 4060 -30 0 1 {name=l333 lab=s1}
C {lab_pin.sym} 4060 0 0 1 {name=l334 lab=s1}
C {sg13g2_pr/sg13_hv_pmos.sym} 4180 0 0 0 {name=MRR1_0 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4200 30 0 1 {name=l335 lab=g1}
C {lab_pin.sym} 4160 0 0 0 {name=l336 lab=g1}
C {lab_pin.sym} 4200 -30 0 1 {name=l337 lab=mrr1__1}
C {lab_pin.sym} 4200 0 0 1 {name=l338 lab=s1}
C {sg13g2_pr/sg13_hv_pmos.sym} 4180 80 0 0 {name=MRR1_1 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4200 110 0 1 {name=l339 lab=mrr1__1}
C {lab_pin.sym} 4160 80 0 0 {name=l340 lab=g1}
C {lab_pin.sym} 4200 50 0 1 {name=l341 lab=s1}
C {lab_pin.sym} 4200 80 0 1 {name=l342 lab=s1}
C {sg13g2_pr/sg13_hv_pmos.sym} 4320 0 0 0 {name=MPS1_0 l=16u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4340 30 0 1 {name=l343 lab=s1}
C {lab_pin.sym} 4300 0 0 0 {name=l344 lab=pc}
C {lab_pin.sym} 4340 -30 0 1 {name=l345 lab=mps1__1}
C {lab_pin.sym} 4340 0 0 1 {name=l346 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4320 80 0 0 {name=MPS1_1 l=16u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4340 110 0 1 {name=l347 lab=mps1__1}
C {lab_pin.sym} 4300 80 0 0 {name=l348 lab=pc}
C {lab_pin.sym} 4340 50 0 1 {name=l349 lab=mps1__2}
C {lab_pin.sym} 4340 80 0 1 {name=l350 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4320 160 0 0 {name=MPS1_2 l=16u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4340 190 0 1 {name=l351 lab=mps1__2}
C {lab_pin.sym} 4300 160 0 0 {name=l352 lab=pc}
C {lab_pin.sym} 4340 130 0 1 {name=l353 lab=mps1__3}
C {lab_pin.sym} 4340 160 0 1 {name=l354 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4320 240 0 0 {name=MPS1_3 l=16u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4340 270 0 1 {name=l355 lab=mps1__3}
C {lab_pin.sym} 4300 240 0 0 {name=l356 lab=pc}
C {lab_pin.sym} 4340 210 0 1 {name=l357 lab=mps1__4}
C {lab_pin.sym} 4340 240 0 1 {name=l358 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4320 320 0 0 {name=MPS1_4 l=16u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4340 350 0 1 {name=l359 lab=mps1__4}
C {lab_pin.sym} 4300 320 0 0 {name=l360 lab=pc}
C {lab_pin.sym} 4340 290 0 1 {name=l361 lab=vdd}
C {lab_pin.sym} 4340 320 0 1 {name=l362 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4040 200 0 0 {name=MNS1 l=40u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4060 170 0 1 {name=l363 lab=g1}
C {lab_pin.sym} 4020 200 0 0 {name=l364 lab=z}
C {lab_pin.sym} 4060 230 0 1 {name=l365 lab=lv}
C {lab_pin.sym} 4060 200 0 1 {name=l366 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4600 0 0 0 {name=MRA2 l=4.15u w=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4620 30 0 1 {name=l367 lab=r2}
C {lab_pin.sym} 4580 0 0 0 {name=l368 lab=g2}
C {lab_pin.sym} 4620 -30 0 1 {name=l369 lab=s2}
C {lab_pin.sym} 4620 0 0 1 {name=l370 lab=s2}
C {sg13g2_pr/sg13_hv_pmos.sym} 4740 0 0 0 {name=MRB2 l=4.15u w=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4760 30 0 1 {name=l371 lab=r3}
C {lab_pin.sym} 4720 0 0 0 {name=l372 lab=g2}
C {lab_pin.sym} 4760 -30 0 1 {name=l373 lab=s2}
C {lab_pin.sym} 4760 0 0 1 {name=l374 lab=s2}
C {sg13g2_pr/sg13_hv_pmos.sym} 4880 0 0 0 {name=MRR2_0 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4900 30 0 1 {name=l375 lab=g2}
C {lab_pin.sym} 4860 0 0 0 {name=l376 lab=g2}
C {lab_pin.sym} 4900 -30 0 1 {name=l377 lab=mrr2__1}
C {lab_pin.sym} 4900 0 0 1 {name=l378 lab=s2}
C {sg13g2_pr/sg13_hv_pmos.sym} 4880 80 0 0 {name=MRR2_1 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4900 110 0 1 {name=l379 lab=mrr2__1}
C {lab_pin.sym} 4860 80 0 0 {name=l380 lab=g2}
C {lab_pin.sym} 4900 50 0 1 {name=l381 lab=s2}
C {lab_pin.sym} 4900 80 0 1 {name=l382 lab=s2}
C {sg13g2_pr/sg13_hv_pmos.sym} 5020 0 0 0 {name=MPS2_0 l=16u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5040 30 0 1 {name=l383 lab=s2}
C {lab_pin.sym} 5000 0 0 0 {name=l384 lab=pc}
C {lab_pin.sym} 5040 -30 0 1 {name=l385 lab=mps2__1}
C {lab_pin.sym} 5040 0 0 1 {name=l386 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 5020 80 0 0 {name=MPS2_1 l=16u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5040 110 0 1 {name=l387 lab=mps2__1}
C {lab_pin.sym} 5000 80 0 0 {name=l388 lab=pc}
C {lab_pin.sym} 5040 50 0 1 {name=l389 lab=mps2__2}
C {lab_pin.sym} 5040 80 0 1 {name=l390 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 5020 160 0 0 {name=MPS2_2 l=16u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5040 190 0 1 {name=l391 lab=mps2__2}
C {lab_pin.sym} 5000 160 0 0 {name=l392 lab=pc}
C {lab_pin.sym} 5040 130 0 1 {name=l393 lab=mps2__3}
C {lab_pin.sym} 5040 160 0 1 {name=l394 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 5020 240 0 0 {name=MPS2_3 l=16u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5040 270 0 1 {name=l395 lab=mps2__3}
C {lab_pin.sym} 5000 240 0 0 {name=l396 lab=pc}
C {lab_pin.sym} 5040 210 0 1 {name=l397 lab=mps2__4}
C {lab_pin.sym} 5040 240 0 1 {name=l398 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 5020 320 0 0 {name=MPS2_4 l=16u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5040 350 0 1 {name=l399 lab=mps2__4}
C {lab_pin.sym} 5000 320 0 0 {name=l400 lab=pc}
C {lab_pin.sym} 5040 290 0 1 {name=l401 lab=vdd}
C {lab_pin.sym} 5040 320 0 1 {name=l402 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4740 200 0 0 {name=MNS2 l=40u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4760 170 0 1 {name=l403 lab=g2}
C {lab_pin.sym} 4720 200 0 0 {name=l404 lab=z}
C {lab_pin.sym} 4760 230 0 1 {name=l405 lab=lv}
C {lab_pin.sym} 4760 200 0 1 {name=l406 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 5300 0 0 0 {name=MRA3 l=4.15u w=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5320 30 0 1 {name=l407 lab=r3}
C {lab_pin.sym} 5280 0 0 0 {name=l408 lab=g3}
C {lab_pin.sym} 5320 -30 0 1 {name=l409 lab=s3}
C {lab_pin.sym} 5320 0 0 1 {name=l410 lab=s3}
C {sg13g2_pr/sg13_hv_pmos.sym} 5440 0 0 0 {name=MRB3 l=4.15u w=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5460 30 0 1 {name=l411 lab=inn}
C {lab_pin.sym} 5420 0 0 0 {name=l412 lab=g3}
C {lab_pin.sym} 5460 -30 0 1 {name=l413 lab=s3}
C {lab_pin.sym} 5460 0 0 1 {name=l414 lab=s3}
C {sg13g2_pr/sg13_hv_pmos.sym} 5580 0 0 0 {name=MRR3_0 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5600 30 0 1 {name=l415 lab=g3}
C {lab_pin.sym} 5560 0 0 0 {name=l416 lab=g3}
C {lab_pin.sym} 5600 -30 0 1 {name=l417 lab=mrr3__1}
C {lab_pin.sym} 5600 0 0 1 {name=l418 lab=s3}
C {sg13g2_pr/sg13_hv_pmos.sym} 5580 80 0 0 {name=MRR3_1 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5600 110 0 1 {name=l419 lab=mrr3__1}
C {lab_pin.sym} 5560 80 0 0 {name=l420 lab=g3}
C {lab_pin.sym} 5600 50 0 1 {name=l421 lab=s3}
C {lab_pin.sym} 5600 80 0 1 {name=l422 lab=s3}
C {sg13g2_pr/sg13_hv_pmos.sym} 5720 0 0 0 {name=MPS3_0 l=16u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5740 30 0 1 {name=l423 lab=s3}
C {lab_pin.sym} 5700 0 0 0 {name=l424 lab=pc}
C {lab_pin.sym} 5740 -30 0 1 {name=l425 lab=mps3__1}
C {lab_pin.sym} 5740 0 0 1 {name=l426 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 5720 80 0 0 {name=MPS3_1 l=16u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5740 110 0 1 {name=l427 lab=mps3__1}
C {lab_pin.sym} 5700 80 0 0 {name=l428 lab=pc}
C {lab_pin.sym} 5740 50 0 1 {name=l429 lab=mps3__2}
C {lab_pin.sym} 5740 80 0 1 {name=l430 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 5720 160 0 0 {name=MPS3_2 l=16u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5740 190 0 1 {name=l431 lab=mps3__2}
C {lab_pin.sym} 5700 160 0 0 {name=l432 lab=pc}
C {lab_pin.sym} 5740 130 0 1 {name=l433 lab=mps3__3}
C {lab_pin.sym} 5740 160 0 1 {name=l434 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 5720 240 0 0 {name=MPS3_3 l=16u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5740 270 0 1 {name=l435 lab=mps3__3}
C {lab_pin.sym} 5700 240 0 0 {name=l436 lab=pc}
C {lab_pin.sym} 5740 210 0 1 {name=l437 lab=mps3__4}
C {lab_pin.sym} 5740 240 0 1 {name=l438 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 5720 320 0 0 {name=MPS3_4 l=16u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5740 350 0 1 {name=l439 lab=mps3__4}
C {lab_pin.sym} 5700 320 0 0 {name=l440 lab=pc}
C {lab_pin.sym} 5740 290 0 1 {name=l441 lab=vdd}
C {lab_pin.sym} 5740 320 0 1 {name=l442 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 5440 200 0 0 {name=MNS3 l=40u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5460 170 0 1 {name=l443 lab=g3}
C {lab_pin.sym} 5420 200 0 0 {name=l444 lab=z}
C {lab_pin.sym} 5460 230 0 1 {name=l445 lab=lv}
C {lab_pin.sym} 5460 200 0 1 {name=l446 lab=vss}
T {element 2/4.15 ng=2 x2, replica 2 x 1/4 in series: g = 4 I/(2 UT), I = 3.3 pA from source and sink} 3200 300 0 0 0.2 0.2 {}
T {R = 4 x 2 UT / (4 x 3.3 pA) = 16 GOhm with C2 = 100 fF: fl1 = 100 Hz; L 4.15 centres fl over corners} 3200 330 0 0 0.2 0.2 {}
T {feedback capacitors, 100 fF units} 3200 520 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 3200 600 0 0 {name=C1[99:0] model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {lab_pin.sym} 3200 570 0 1 {name=l447 lab=inn}
C {lab_pin.sym} 3200 630 0 1 {name=l448 lab=in}
T {C1 = 100 units, bottom plate on in} 3230 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3500 600 0 0 {name=C2 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {lab_pin.sym} 3500 570 0 1 {name=l449 lab=inn}
C {lab_pin.sym} 3500 630 0 1 {name=l450 lab=fb}
T {C2 = 1 unit: gain C1/C2 = 100} 3530 580 0 0 0.2 0.2 {}
T {unit 8.12 x 8.12 um = 100 fF: sigma 0.12 %, PR noise 1.6 uV} 3200 660 0 0 0.2 0.2 {}
T {wire loads} 3200 820 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 3200 900 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3200 870 0 1 {name=l451 lab=out}
C {lab_pin.sym} 3200 930 0 1 {name=l452 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3350 900 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3350 870 0 1 {name=l453 lab=inn}
C {lab_pin.sym} 3350 930 0 1 {name=l454 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3500 900 0 0 {name=CW3 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 3500 870 0 1 {name=l455 lab=tail}
C {lab_pin.sym} 3500 930 0 1 {name=l456 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3650 900 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3650 870 0 1 {name=l457 lab=pm}
C {lab_pin.sym} 3650 930 0 1 {name=l458 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3800 900 0 0 {name=CW5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3800 870 0 1 {name=l459 lab=a}
C {lab_pin.sym} 3800 930 0 1 {name=l460 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3950 900 0 0 {name=CW6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3950 870 0 1 {name=l461 lab=b}
C {lab_pin.sym} 3950 930 0 1 {name=l462 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4100 900 0 0 {name=CW7 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 4100 870 0 1 {name=l463 lab=pc}
C {lab_pin.sym} 4100 930 0 1 {name=l464 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4250 900 0 0 {name=CW8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 4250 870 0 1 {name=l465 lab=fb}
C {lab_pin.sym} 4250 930 0 1 {name=l466 lab=vss}
