v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch: constant-gm reference and stage 2 trim DAC} -200 -420 0 0 0.5 0.5 {}
T {Beta multiplier, K = 4, in strong inversion: I = 1/(2 beta R^2), so gm of the unit tracks 1/R.} -200 -370 0 0 0.3 0.3 {}
T {ib_s2 = (14 + code) units of 1/8 with a switch each: 0.56 to 1.80 x code 11 (25 units).} -200 -340 0 0 0.3 0.3 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -260 0 0 {name=p3 lab=t4}
C {ipin.sym} -200 -240 0 0 {name=p4 lab=t3}
C {ipin.sym} -200 -220 0 0 {name=p5 lab=t2}
C {ipin.sym} -200 -200 0 0 {name=p6 lab=t1}
C {ipin.sym} -200 -180 0 0 {name=p7 lab=t0}
C {iopin.sym} -200 -160 0 0 {name=p8 lab=ib_lna}
C {iopin.sym} -200 -140 0 0 {name=p9 lab=ib_s2}
C {iopin.sym} -200 -120 0 0 {name=p10 lab=ib_buf}

T {core mirror} -40 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=8u w=25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pg}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=s1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {W/L = 25/8: 25 DAC units wide, long for matching} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 150 0 0 {name=MP1c l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l5 lab=s1}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=pc}
C {lab_pin.sym} 20 180 0 1 {name=l7 lab=n1}
C {lab_pin.sym} 20 150 0 1 {name=l8 lab=vdd}
T {cascode: equal Vds on both sides} 40 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MP2 l=8u w=25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=pg}
C {lab_pin.sym} 320 30 0 1 {name=l11 lab=s2}
C {lab_pin.sym} 320 0 0 1 {name=l12 lab=vdd}
T {as MP1} 340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 150 0 0 {name=MP2c l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 120 0 1 {name=l13 lab=s2}
C {lab_pin.sym} 280 150 0 0 {name=l14 lab=pc}
C {lab_pin.sym} 320 180 0 1 {name=l15 lab=pg}
C {lab_pin.sym} 320 150 0 1 {name=l16 lab=vdd}
T {as MP1c} 340 130 0 0 0.2 0.2 {}

T {core} -40 320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MN1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l17 lab=n1}
C {lab_pin.sym} -20 400 0 0 {name=l18 lab=n1}
C {lab_pin.sym} 20 430 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l20 lab=vss}
T {W/L = 1/4: unit, Vov 0.27 V at 1 uA, square law} 40 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 400 0 0 {name=MN2[3:0] l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l21 lab=pg}
C {lab_pin.sym} 280 400 0 0 {name=l22 lab=n1}
C {lab_pin.sym} 320 430 0 1 {name=l23 lab=nr}
C {lab_pin.sym} 320 400 0 1 {name=l24 lab=vss}
T {4 units: K = 4} 340 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 600 0 0 {name=R1 w=0.5e-6 l=258e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 570 0 1 {name=l25 lab=nr}
C {lab_pin.sym} 300 630 0 1 {name=l26 lab=vss}
T {R = 133 kohm: 1 uA, gm of the unit = 1/R} 340 640 0 0 0.2 0.2 {}

T {cascode bias} 560 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MP5 l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l28 lab=pc}
C {lab_pin.sym} 620 30 0 1 {name=l29 lab=pc}
C {lab_pin.sym} 620 0 0 1 {name=l30 lab=vdd}
T {W/L = 1/8 at 0.5 uA: pc a Vov below pg} 640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=MN5 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l31 lab=pc}
C {lab_pin.sym} 580 400 0 0 {name=l32 lab=n1}
C {lab_pin.sym} 620 430 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 620 400 0 1 {name=l34 lab=vss}
T {half unit: 0.5 uA} 640 380 0 0 0.2 0.2 {}

T {start-up} 860 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MS1a l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 920 30 0 1 {name=l37 lab=sa}
C {lab_pin.sym} 920 0 0 1 {name=l38 lab=vdd}
T {two 0.3/100 in series: 0.15 uA pull-up} 940 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 150 0 0 {name=MS1b l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 120 0 1 {name=l39 lab=sa}
C {lab_pin.sym} 880 150 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 920 180 0 1 {name=l41 lab=su}
C {lab_pin.sym} 920 150 0 1 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 400 0 0 {name=MS2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l43 lab=su}
C {lab_pin.sym} 880 400 0 0 {name=l44 lab=n1}
C {lab_pin.sym} 920 430 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 920 400 0 1 {name=l46 lab=vss}
T {2/2: holds su low once n1 is up} 940 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 400 0 0 {name=MS3 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 370 0 1 {name=l47 lab=pg}
C {lab_pin.sym} 1080 400 0 0 {name=l48 lab=su}
C {lab_pin.sym} 1120 430 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1120 400 0 1 {name=l50 lab=vss}
T {pulls pg down in the zero state; off when running} 1140 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 550 0 0 {name=MS4 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 520 0 1 {name=l165 lab=pc}
C {lab_pin.sym} 1080 550 0 0 {name=l166 lab=su}
C {lab_pin.sym} 1120 580 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 1120 550 0 1 {name=l168 lab=vss}
T {pulls pc down too: the cascodes are off until n1 runs} 1140 530 0 0 0.2 0.2 {}

T {ib_lna and ib_buf} 1260 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 400 0 0 {name=MO1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l51 lab=ib_lna}
C {lab_pin.sym} 1280 400 0 0 {name=l52 lab=n1}
C {lab_pin.sym} 1320 430 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1320 400 0 1 {name=l54 lab=vss}
T {unit: sinks 1 uA} 1340 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=MO2 l=8u w=25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l56 lab=pg}
C {lab_pin.sym} 1320 30 0 1 {name=l57 lab=s3}
C {lab_pin.sym} 1320 0 0 1 {name=l58 lab=vdd}
T {as MP1: sources 1 uA} 1340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 150 0 0 {name=MO2c l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 120 0 1 {name=l59 lab=s3}
C {lab_pin.sym} 1280 150 0 0 {name=l60 lab=pc}
C {lab_pin.sym} 1320 180 0 1 {name=l61 lab=ib_buf}
C {lab_pin.sym} 1320 150 0 1 {name=l62 lab=vdd}

T {trim DAC into ib_s2} 1560 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MDB[13:0] l=8.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l64 lab=pg}
C {lab_pin.sym} 1620 30 0 1 {name=l65 lab=db}
C {lab_pin.sym} 1620 0 0 1 {name=l66 lab=vdd}
T {14 units: the 0.56 x base} 1640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -150 0 0 {name=MWB[13:0] l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -180 0 1 {name=l171 lab=db}
C {lab_pin.sym} 1580 -150 0 0 {name=l172 lab=vss}
C {lab_pin.sym} 1620 -120 0 1 {name=l173 lab=sum}
C {lab_pin.sym} 1620 -150 0 1 {name=l174 lab=vdd}
T {always on: the base sees the bits' switch drop} 1640 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 150 0 0 {name=MDC l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 120 0 1 {name=l67 lab=sum}
C {lab_pin.sym} 1580 150 0 0 {name=l68 lab=pc}
C {lab_pin.sym} 1620 180 0 1 {name=l69 lab=ib_s2}
C {lab_pin.sym} 1620 150 0 1 {name=l70 lab=vdd}
T {output cascode: ib_s2 flat over supply} 1640 130 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1900 0 0 0 {name=MD0 l=8.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1880 0 0 0 {name=l72 lab=pg}
C {lab_pin.sym} 1920 30 0 1 {name=l73 lab=d0}
C {lab_pin.sym} 1920 0 0 1 {name=l74 lab=vdd}
T {W/L = 1/8: the DAC unit, 1/25 of code 11} 1940 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 150 0 0 {name=MW0 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 120 0 1 {name=l75 lab=d0}
C {lab_pin.sym} 1880 150 0 0 {name=l76 lab=t0b}
C {lab_pin.sym} 1920 180 0 1 {name=l77 lab=sum}
C {lab_pin.sym} 1920 150 0 1 {name=l78 lab=vdd}
T {switch, one a unit; on when t0 = 1} 1940 130 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 2200 0 0 0 {name=MD1[1:0] l=8.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 2180 0 0 0 {name=l80 lab=pg}
C {lab_pin.sym} 2220 30 0 1 {name=l81 lab=d1}
C {lab_pin.sym} 2220 0 0 1 {name=l82 lab=vdd}
T {2 units} 2240 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 150 0 0 {name=MW1[1:0] l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 120 0 1 {name=l83 lab=d1}
C {lab_pin.sym} 2180 150 0 0 {name=l84 lab=t1b}
C {lab_pin.sym} 2220 180 0 1 {name=l85 lab=sum}
C {lab_pin.sym} 2220 150 0 1 {name=l86 lab=vdd}

C {sg13g2_pr/sg13_hv_pmos.sym} 2500 0 0 0 {name=MD2[3:0] l=8.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 2480 0 0 0 {name=l88 lab=pg}
C {lab_pin.sym} 2520 30 0 1 {name=l89 lab=d2}
C {lab_pin.sym} 2520 0 0 1 {name=l90 lab=vdd}
T {4 units} 2540 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 150 0 0 {name=MW2[3:0] l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 120 0 1 {name=l91 lab=d2}
C {lab_pin.sym} 2480 150 0 0 {name=l92 lab=t2b}
C {lab_pin.sym} 2520 180 0 1 {name=l93 lab=sum}
C {lab_pin.sym} 2520 150 0 1 {name=l94 lab=vdd}

C {sg13g2_pr/sg13_hv_pmos.sym} 2800 0 0 0 {name=MD3[7:0] l=8.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 2780 0 0 0 {name=l96 lab=pg}
C {lab_pin.sym} 2820 30 0 1 {name=l97 lab=d3}
C {lab_pin.sym} 2820 0 0 1 {name=l98 lab=vdd}
T {8 units} 2840 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 150 0 0 {name=MW3[7:0] l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 120 0 1 {name=l99 lab=d3}
C {lab_pin.sym} 2780 150 0 0 {name=l100 lab=t3b}
C {lab_pin.sym} 2820 180 0 1 {name=l101 lab=sum}
C {lab_pin.sym} 2820 150 0 1 {name=l102 lab=vdd}

C {sg13g2_pr/sg13_hv_pmos.sym} 3100 0 0 0 {name=MD4[15:0] l=8.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 -30 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 3080 0 0 0 {name=l104 lab=pg}
C {lab_pin.sym} 3120 30 0 1 {name=l105 lab=d4}
C {lab_pin.sym} 3120 0 0 1 {name=l106 lab=vdd}
T {16 units} 3140 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 150 0 0 {name=MW4[15:0] l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 120 0 1 {name=l107 lab=d4}
C {lab_pin.sym} 3080 150 0 0 {name=l108 lab=t4b}
C {lab_pin.sym} 3120 180 0 1 {name=l109 lab=sum}
C {lab_pin.sym} 3120 150 0 1 {name=l110 lab=vdd}

T {trim pin inverters} 1860 320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 400 0 0 {name=MI0p l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 370 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1880 400 0 0 {name=l112 lab=t0}
C {lab_pin.sym} 1920 430 0 1 {name=l113 lab=t0b}
C {lab_pin.sym} 1920 400 0 1 {name=l114 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 550 0 0 {name=MI0n l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 520 0 1 {name=l115 lab=t0b}
C {lab_pin.sym} 1880 550 0 0 {name=l116 lab=t0}
C {lab_pin.sym} 1920 580 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 1920 550 0 1 {name=l118 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 400 0 0 {name=MI1p l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 370 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 2180 400 0 0 {name=l120 lab=t1}
C {lab_pin.sym} 2220 430 0 1 {name=l121 lab=t1b}
C {lab_pin.sym} 2220 400 0 1 {name=l122 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 550 0 0 {name=MI1n l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 520 0 1 {name=l123 lab=t1b}
C {lab_pin.sym} 2180 550 0 0 {name=l124 lab=t1}
C {lab_pin.sym} 2220 580 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 2220 550 0 1 {name=l126 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 400 0 0 {name=MI2p l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 370 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 2480 400 0 0 {name=l128 lab=t2}
C {lab_pin.sym} 2520 430 0 1 {name=l129 lab=t2b}
C {lab_pin.sym} 2520 400 0 1 {name=l130 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 550 0 0 {name=MI2n l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 520 0 1 {name=l131 lab=t2b}
C {lab_pin.sym} 2480 550 0 0 {name=l132 lab=t2}
C {lab_pin.sym} 2520 580 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 2520 550 0 1 {name=l134 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 400 0 0 {name=MI3p l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 370 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 2780 400 0 0 {name=l136 lab=t3}
C {lab_pin.sym} 2820 430 0 1 {name=l137 lab=t3b}
C {lab_pin.sym} 2820 400 0 1 {name=l138 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 550 0 0 {name=MI3n l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 520 0 1 {name=l139 lab=t3b}
C {lab_pin.sym} 2780 550 0 0 {name=l140 lab=t3}
C {lab_pin.sym} 2820 580 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 2820 550 0 1 {name=l142 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 400 0 0 {name=MI4p l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 370 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 3080 400 0 0 {name=l144 lab=t4}
C {lab_pin.sym} 3120 430 0 1 {name=l145 lab=t4b}
C {lab_pin.sym} 3120 400 0 1 {name=l146 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 550 0 0 {name=MI4n l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 520 0 1 {name=l147 lab=t4b}
C {lab_pin.sym} 3080 550 0 0 {name=l148 lab=t4}
C {lab_pin.sym} 3120 580 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 3120 550 0 1 {name=l150 lab=vss}

T {wire loads} 560 720 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 600 800 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 770 0 1 {name=l151 lab=pg}
C {lab_pin.sym} 600 830 0 1 {name=l152 lab=vdd}
T {pg runs to every mirror and DAC unit} 640 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 800 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 770 0 1 {name=l153 lab=n1}
C {lab_pin.sym} 900 830 0 1 {name=l154 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 800 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 770 0 1 {name=l155 lab=pc}
C {lab_pin.sym} 1200 830 0 1 {name=l156 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 1500 800 0 0 {name=CW4 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1500 770 0 1 {name=l157 lab=sum}
C {lab_pin.sym} 1500 830 0 1 {name=l158 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 1800 800 0 0 {name=CW5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1800 770 0 1 {name=l159 lab=ib_s2}
C {lab_pin.sym} 1800 830 0 1 {name=l160 lab=vss}
T {ib_s2, ib_buf, ib_lna: routed to the next blocks} 1840 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 800 0 0 {name=CW6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2100 770 0 1 {name=l161 lab=ib_buf}
C {lab_pin.sym} 2100 830 0 1 {name=l162 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 800 0 0 {name=CW7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2400 770 0 1 {name=l163 lab=ib_lna}
C {lab_pin.sym} 2400 830 0 1 {name=l164 lab=vss}
