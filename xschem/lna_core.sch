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
C {ipin.sym} -400 280 0 0 {name=p8 lab=rst}
T {lna_core.sch: low-noise first stage, feedback node apart} -400 -200 0 0 0.4 0.4 {}
T {ib diode and tail, gates on the filtered tg} 0 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MIB l=4u w=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {W/L = 4/4 ng=4: 1 uA sunk by bias, mirror unit} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 120 0 0 {name=MT0 l=4u w=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l5 lab=tail}
C {lab_pin.sym} -20 120 0 0 {name=l6 lab=tg}
C {lab_pin.sym} 20 90 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 20 120 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 120 0 0 {name=MT1 l=4u w=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 160 150 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 120 120 0 0 {name=l10 lab=tg}
C {lab_pin.sym} 160 90 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 160 120 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 120 0 0 {name=MT2 l=4u w=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 300 150 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 260 120 0 0 {name=l14 lab=tg}
C {lab_pin.sym} 300 90 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 300 120 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 120 0 0 {name=MT3 l=4u w=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 150 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 400 120 0 0 {name=l18 lab=tg}
C {lab_pin.sym} 440 90 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 440 120 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 120 0 0 {name=MT4 l=4u w=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 150 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 540 120 0 0 {name=l22 lab=tg}
C {lab_pin.sym} 580 90 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 580 120 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 120 0 0 {name=MT5 l=4u w=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 150 0 1 {name=l25 lab=tail}
C {lab_pin.sym} 680 120 0 0 {name=l26 lab=tg}
C {lab_pin.sym} 720 90 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 720 120 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 220 0 0 {name=MT6 l=4u w=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l29 lab=tail}
C {lab_pin.sym} -20 220 0 0 {name=l30 lab=tg}
C {lab_pin.sym} 20 190 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 20 220 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 220 0 0 {name=MT7 l=4u w=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 160 250 0 1 {name=l33 lab=tail}
C {lab_pin.sym} 120 220 0 0 {name=l34 lab=tg}
C {lab_pin.sym} 160 190 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 160 220 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 220 0 0 {name=MT8 l=4u w=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 300 250 0 1 {name=l37 lab=tail}
C {lab_pin.sym} 260 220 0 0 {name=l38 lab=tg}
C {lab_pin.sym} 300 190 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 300 220 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 220 0 0 {name=MT9 l=4u w=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 250 0 1 {name=l41 lab=tail}
C {lab_pin.sym} 400 220 0 0 {name=l42 lab=tg}
C {lab_pin.sym} 440 190 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 440 220 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 220 0 0 {name=MT10 l=4u w=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 250 0 1 {name=l45 lab=tail}
C {lab_pin.sym} 540 220 0 0 {name=l46 lab=tg}
C {lab_pin.sym} 580 190 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 580 220 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 220 0 0 {name=MT11 l=4u w=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 250 0 1 {name=l49 lab=tail}
C {lab_pin.sym} 680 220 0 0 {name=l50 lab=tg}
C {lab_pin.sym} 720 190 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 720 220 0 1 {name=l52 lab=vdd}
T {tail 12 x ib = 12 uA: 6 uA a side, gm1 ~ 135 uS at tt} 0 340 0 0 0.2 0.2 {}
T {input pair, n-well on its own source (tail)} 1000 -80 0 0 0.3 0.3 {}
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
T {well on tail: 0.5 pF gate-to-well rides with the gates, so vdd and vcm stay off inn} 1000 225 0 0 0.2 0.2 {}
T {4 x 100/1 ng=10 a side: weak inversion, gm ~ 130 uS at 6 uA; 400 um2 for 1/f} 1000 200 0 0 0.2 0.2 {}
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
T {pseudo-resistor references} 0 920 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=MPX l=20u w=0.76u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l157 lab=nref}
C {lab_pin.sym} -20 1000 0 0 {name=l158 lab=ib}
C {lab_pin.sym} 20 970 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 20 1000 0 1 {name=l160 lab=vdd}
T {2 x 0.38/20, 0.95 of two MS units: I1 5 % lower puts fl about 17 % lower, so mean + 3 sigma holds 200 Hz cold with bcs passives} 60 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1150 0 0 {name=MNY l=40u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1120 0 1 {name=l161 lab=nref}
C {lab_pin.sym} -20 1150 0 0 {name=l162 lab=nref}
C {lab_pin.sym} 20 1180 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 20 1150 0 1 {name=l164 lab=vss}
T {4 x 1/40, units of MN: nref diode at 40 nA; shared by all elements, so sized for 0.8 % of I1} 60 1130 0 0 0.2 0.2 {}
T {elements take pref = ib for 2 x I1 and nref for I1; an I1 error moves fl 3.6 times} 0 1230 0 0 0.2 0.2 {}
T {pseudo-resistor stack fb -> inn: 6 tracked elements} 2000 -80 0 0 0.3 0.3 {}
C {lna_prel.sym} 2000 0 0 0 {name=XE0}
C {lab_pin.sym} 1920 0 0 0 {name=l165 lab=fb}
C {lab_pin.sym} 1920 30 0 0 {name=l166 lab=nref}
C {lab_pin.sym} 1920 60 0 0 {name=l167 lab=ib}
C {lab_pin.sym} 2080 0 0 1 {name=l168 lab=r1}
C {lab_pin.sym} 2080 30 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 2080 60 0 1 {name=l170 lab=vss}
C {lna_prel.sym} 2220 0 0 0 {name=XE1}
C {lab_pin.sym} 2140 0 0 0 {name=l171 lab=r1}
C {lab_pin.sym} 2140 30 0 0 {name=l172 lab=nref}
C {lab_pin.sym} 2140 60 0 0 {name=l173 lab=ib}
C {lab_pin.sym} 2300 0 0 1 {name=l174 lab=r2}
C {lab_pin.sym} 2300 30 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 2300 60 0 1 {name=l176 lab=vss}
C {lna_prel.sym} 2440 0 0 0 {name=XE2}
C {lab_pin.sym} 2360 0 0 0 {name=l177 lab=r2}
C {lab_pin.sym} 2360 30 0 0 {name=l178 lab=nref}
C {lab_pin.sym} 2360 60 0 0 {name=l179 lab=ib}
C {lab_pin.sym} 2520 0 0 1 {name=l180 lab=r3}
C {lab_pin.sym} 2520 30 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 2520 60 0 1 {name=l182 lab=vss}
C {lna_prel.sym} 2660 0 0 0 {name=XE3}
C {lab_pin.sym} 2580 0 0 0 {name=l183 lab=r3}
C {lab_pin.sym} 2580 30 0 0 {name=l184 lab=nref}
C {lab_pin.sym} 2580 60 0 0 {name=l185 lab=ib}
C {lab_pin.sym} 2740 0 0 1 {name=l186 lab=r4}
C {lab_pin.sym} 2740 30 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 2740 60 0 1 {name=l188 lab=vss}
C {lna_prel.sym} 2880 0 0 0 {name=XE4}
C {lab_pin.sym} 2800 0 0 0 {name=l189 lab=r4}
C {lab_pin.sym} 2800 30 0 0 {name=l190 lab=nref}
C {lab_pin.sym} 2800 60 0 0 {name=l191 lab=ib}
C {lab_pin.sym} 2960 0 0 1 {name=l192 lab=r5}
C {lab_pin.sym} 2960 30 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 2960 60 0 1 {name=l194 lab=vss}
C {lna_prel.sym} 3100 0 0 0 {name=XE5}
C {lab_pin.sym} 3020 0 0 0 {name=l195 lab=r5}
C {lab_pin.sym} 3020 30 0 0 {name=l196 lab=nref}
C {lab_pin.sym} 3020 60 0 0 {name=l197 lab=ib}
C {lab_pin.sym} 3180 0 0 1 {name=l198 lab=inn}
C {lab_pin.sym} 3180 30 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 3180 60 0 1 {name=l200 lab=vss}
T {R = 6 x 2.6 GOhm with C2 = 100 fF: fl1 = 100 Hz; 8 mV an element at 50 mV out} 2000 130 0 0 0.2 0.2 {}
T {feedback capacitors, 100 fF units, common centroid} 2000 320 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2000 400 0 0 {name=C1[99:0] model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 370 0 1 {name=l201 lab=in}
C {lab_pin.sym} 2000 430 0 1 {name=l202 lab=inn}
T {C1 = 100 units, bottom plates on inn} 2030 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 400 0 0 {name=C2 model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {lab_pin.sym} 2300 370 0 1 {name=l203 lab=fb}
C {lab_pin.sym} 2300 430 0 1 {name=l204 lab=inn}
T {C2 = 1 unit: gain C1/C2 = 100} 2330 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 400 0 0 {name=CD[54:0] model=cap_cmim w=8.12u l=8.12u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 370 0 1 {name=l205 lab=vss}
C {lab_pin.sym} 2600 430 0 1 {name=l206 lab=vss}
T {dummies, shorted} 2630 380 0 0 0.2 0.2 {}
T {unit 8.12 x 8.12 um = 100 fF: sigma 0.12 %} 2000 460 0 0 0.2 0.2 {}
T {PLUS on in and fb: the model series node stays off inn} 2000 485 0 0 0.2 0.2 {}
T {11 x 10 core (101 units, 9 dummies) in a ring of 46} 2600 460 0 0 0.2 0.2 {}
T {overload clamp fb <-> inn: two diode-connected nmos, one each way} 2000 540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 640 0 0 {name=MCA l=2u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 610 0 1 {name=l301 lab=inn}
C {lab_pin.sym} 1980 640 0 0 {name=l302 lab=inn}
C {lab_pin.sym} 2020 670 0 1 {name=l303 lab=fb}
C {lab_pin.sym} 2020 640 0 1 {name=l304 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 640 0 0 {name=MCB l=2u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 610 0 1 {name=l305 lab=fb}
C {lab_pin.sym} 2280 640 0 0 {name=l306 lab=fb}
C {lab_pin.sym} 2320 670 0 1 {name=l307 lab=inn}
C {lab_pin.sym} 2320 640 0 1 {name=l308 lab=vss}
T {0.6/2: off below 0.5 V across C2 (Vt ~1 V with the source at vcm); in use |fb - inn| < 60 mV} 2000 700 0 0 0.2 0.2 {}
T {after an electrode step of 1 V it recharges C1 on the stage's output current, not on the elements' 19 pA} 2000 720 0 0 0.2 0.2 {}
T {gate and overlap caps add about 0.3 fF across C2 (0.3 %), junctions load inn and fb to vss} 2000 740 0 0 0.2 0.2 {}
T {tail gate filter: the bias cell's flicker off tg, well below the band} 0 1300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1400 0 0 {name=MFD l=1u w=10u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1430 0 1 {name=l401 lab=vf}
C {lab_pin.sym} -20 1400 0 0 {name=l402 lab=vf}
C {lab_pin.sym} 20 1370 0 1 {name=l403 lab=ib}
C {lab_pin.sym} 20 1400 0 1 {name=l404 lab=ib}
T {10/1, well on ib: weak inversion at I1, vf = ib - Vsg} 60 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1550 0 0 {name=MFN l=40u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1520 0 1 {name=l405 lab=vf}
C {lab_pin.sym} -20 1550 0 0 {name=l406 lab=nref}
C {lab_pin.sym} 20 1580 0 1 {name=l407 lab=vss}
C {lab_pin.sym} 20 1550 0 1 {name=l408 lab=vss}
T {1/40, unit of MNY: I1 ~ 10 nA through MFD} 60 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1400 0 0 {name=MFR l=40u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1430 0 1 {name=l409 lab=tg}
C {lab_pin.sym} 280 1400 0 0 {name=l410 lab=vf}
C {lab_pin.sym} 320 1370 0 1 {name=l411 lab=ib}
C {lab_pin.sym} 320 1400 0 1 {name=l412 lab=ib}
T {0.4/40 at MFD's Vsg: 1/1000 of MFD, ~2 GOhm at tt; well on ib, so tg leaks nothing} 360 1380 0 0 0.2 0.2 {}
T {tg above ib (power-up) turns it hard on; no DC current, so tg = ib} 360 1405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1550 0 0 {name=MTS l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1580 0 1 {name=l415 lab=tg}
C {lab_pin.sym} 280 1550 0 0 {name=l416 lab=rstb}
C {lab_pin.sym} 320 1520 0 1 {name=l417 lab=ib}
C {lab_pin.sym} 320 1550 0 1 {name=l418 lab=ib}
T {0.6/0.4 across MFR in settle: tg = ib within us of a supply ramp, and a DC path for the settled operating point} 360 1530 0 0 0.2 0.2 {}
T {PMOS, gate on rstb: an NMOS at ib ~2.4 V is off; well on ib, so off it leaks nothing into tg; its charge lands on CF's 2.16 pF} 360 1555 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1400 0 0 {name=CF[1:0] model=cap_cmim w=80u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1370 0 1 {name=l413 lab=tg}
C {lab_pin.sym} 600 1430 0 1 {name=l414 lab=vdd}
T {2 x 1.08 pF, top plates on tg: fc ~ 40 Hz; tg rides on vdd above it, so the tail's Vsg holds} 630 1380 0 0 0.2 0.2 {}
T {settle switch across C2} 2600 540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2640 640 0 0 {name=MRS l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 610 0 1 {name=lrs1a lab=fb}
C {lab_pin.sym} 2620 640 0 0 {name=lrs1b lab=rst}
C {lab_pin.sym} 2660 670 0 1 {name=lrs1c lab=inn}
C {lab_pin.sym} 2660 640 0 1 {name=lrs1d lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2640 790 0 0 {name=MRD l=0.9u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 760 0 1 {name=lrs2a lab=inn}
C {lab_pin.sym} 2620 790 0 0 {name=lrs2b lab=rstb}
C {lab_pin.sym} 2660 820 0 1 {name=lrs2c lab=inn}
C {lab_pin.sym} 2660 790 0 1 {name=lrs2d lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2640 940 0 0 {name=MRP l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2660 910 0 1 {name=lrs3a lab=vdd}
C {lab_pin.sym} 2620 940 0 0 {name=lrs3b lab=rst}
C {lab_pin.sym} 2660 970 0 1 {name=lrs3c lab=rstb}
C {lab_pin.sym} 2660 940 0 1 {name=lrs3d lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2640 1090 0 0 {name=MRN l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 1060 0 1 {name=lrs4a lab=rstb}
C {lab_pin.sym} 2620 1090 0 0 {name=lrs4b lab=rst}
C {lab_pin.sym} 2660 1120 0 1 {name=lrs4c lab=vss}
C {lab_pin.sym} 2660 1090 0 1 {name=lrs4d lab=vss}
T {0.6/0.45, 12 kohm on: C1 on the output in settle keeps the loop stable; min size for its channel charge} 2700 620 0 0 0.2 0.2 {}
T {dummy 0.3/0.9: C1 takes most of MRS's channel charge into inn, so the full channel area; W/2 for the overlap} 2700 770 0 0 0.2 0.2 {}
T {rst complement from vdd} 2700 920 0 0 0.2 0.2 {}
