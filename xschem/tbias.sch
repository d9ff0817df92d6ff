v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -740 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -720 0 0 {name=p2 lab=vss}
C {opin.sym} -200 -700 0 0 {name=p3 lab=ib_stim0}
C {opin.sym} -200 -680 0 0 {name=p4 lab=ib_stim1}
C {opin.sym} -200 -660 0 0 {name=p5 lab=ib_stim2}
C {opin.sym} -200 -640 0 0 {name=p6 lab=ib_stim3}
C {opin.sym} -200 -620 0 0 {name=p7 lab=ib_stim4}
C {opin.sym} -200 -600 0 0 {name=p8 lab=ib_stim5}
C {opin.sym} -200 -580 0 0 {name=p9 lab=ib_stim6}
C {opin.sym} -200 -560 0 0 {name=p10 lab=ib_stim7}
C {opin.sym} -200 -540 0 0 {name=p11 lab=ib_stim8}
C {opin.sym} -200 -520 0 0 {name=p12 lab=ib_stim9}
C {opin.sym} -200 -500 0 0 {name=p13 lab=ib_stim10}
C {opin.sym} -200 -480 0 0 {name=p14 lab=ib_stim11}
C {opin.sym} -200 -460 0 0 {name=p15 lab=ib_stim12}
C {opin.sym} -200 -440 0 0 {name=p16 lab=ib_stim13}
C {opin.sym} -200 -420 0 0 {name=p17 lab=ib_stim14}
C {opin.sym} -200 -400 0 0 {name=p18 lab=ib_stim15}
C {opin.sym} -200 -380 0 0 {name=p19 lab=ib_col0}
C {opin.sym} -200 -360 0 0 {name=p20 lab=ib_col1}
C {opin.sym} -200 -340 0 0 {name=p21 lab=ib_col2}
C {opin.sym} -200 -320 0 0 {name=p22 lab=ib_col3}
T {tbias.sch: tile bias, constant-gm reference with start-up and 20 mirrored outputs} -200 -420 0 0 0.5 0.5 {}
T {Beta multiplier, K = 4, strong inversion: I = 1/(2 beta R^2) = 0.5 uA a branch} -200 -370 0 0 0.3 0.3 {}
T {Outputs: simple long-L PMOS mirror (L = 10 um), saturated from vdd - 0.5 V down to 1 V} -200 -340 0 0 0.3 0.3 {}
T {Static: core 2 x 0.5 uA, start-up pull-up about 0.15 uA: 3.9 uW at 3.3 V.} -200 -310 0 0 0.3 0.3 {}
T {core mirror} -40 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=pg}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=n1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {W/L = 2/10: Vsg about 0.9 V at 0.5 uA, long L for matching and output resistance} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 150 0 0 {name=MP2 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -20 150 0 1 {name=l6 lab=pg}
C {lab_pin.sym} 20 180 0 1 {name=l7 lab=pg}
C {lab_pin.sym} 20 150 0 1 {name=l8 lab=vdd}
T {as MP1: the diode of the mirror bank} 40 130 0 0 0.2 0.2 {}
T {core} 260 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MN1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l9 lab=n1}
C {lab_pin.sym} 280 0 0 1 {name=l10 lab=n1}
C {lab_pin.sym} 320 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l12 lab=vss}
T {W/L = 1/4: unit, Vov about 0.2 V at 0.5 uA} 340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 150 0 0 {name=MN2[3:0] l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 120 0 1 {name=l13 lab=pg}
C {lab_pin.sym} 280 150 0 1 {name=l14 lab=n1}
C {lab_pin.sym} 320 180 0 1 {name=l15 lab=nr}
C {lab_pin.sym} 320 150 0 1 {name=l16 lab=vss}
T {4 units: K = 4} 340 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 300 0 0 {name=R1 w=0.5e-6 l=398e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 270 0 1 {name=l17 lab=nr}
C {lab_pin.sym} 300 330 0 1 {name=l18 lab=vss}
T {R = 205 kohm (398 um of 0.5 um rppd): 0.5 uA, gm of the unit = 1/R} 340 280 0 0 0.2 0.2 {}
T {start-up} 560 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MS1a l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 580 0 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 620 30 0 1 {name=l21 lab=sa}
C {lab_pin.sym} 620 0 0 1 {name=l22 lab=vdd}
T {two 0.3/100 in series: 0.15 uA pull-up; three started the core only at vdd 2.9 V of a 10 us ramp (their own channel charge)} 640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 150 0 0 {name=MS1b l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 120 0 1 {name=l23 lab=sa}
C {lab_pin.sym} 580 150 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 620 180 0 1 {name=l25 lab=su}
C {lab_pin.sym} 620 150 0 1 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=MS2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l27 lab=su}
C {lab_pin.sym} 580 300 0 1 {name=l28 lab=n1}
C {lab_pin.sym} 620 330 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 620 300 0 1 {name=l30 lab=vss}
T {2/2: holds su low once n1 runs} 640 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 450 0 0 {name=MS3 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 420 0 1 {name=l31 lab=pg}
C {lab_pin.sym} 580 450 0 1 {name=l32 lab=su}
C {lab_pin.sym} 620 480 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 620 450 0 1 {name=l34 lab=vss}
T {pulls pg down in the zero state; off when running} 640 430 0 0 0.2 0.2 {}
T {outputs} 860 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MO0 l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 880 0 0 1 {name=l36 lab=pg}
C {lab_pin.sym} 920 30 0 1 {name=l37 lab=ib_stim0}
C {lab_pin.sym} 920 0 0 1 {name=l38 lab=vdd}
T {W/L = 4/10: twice MP2, 1 uA; L as MP2 for matching and flat current down to 1 V} 940 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 150 0 0 {name=MO1 l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 120 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 880 150 0 1 {name=l40 lab=pg}
C {lab_pin.sym} 920 180 0 1 {name=l41 lab=ib_stim1}
C {lab_pin.sym} 920 150 0 1 {name=l42 lab=vdd}
T {as MO0} 940 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 300 0 0 {name=MO2 l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 880 300 0 1 {name=l44 lab=pg}
C {lab_pin.sym} 920 330 0 1 {name=l45 lab=ib_stim2}
C {lab_pin.sym} 920 300 0 1 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 450 0 0 {name=MO3 l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 420 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 880 450 0 1 {name=l48 lab=pg}
C {lab_pin.sym} 920 480 0 1 {name=l49 lab=ib_stim3}
C {lab_pin.sym} 920 450 0 1 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 600 0 0 {name=MO4 l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 880 600 0 1 {name=l52 lab=pg}
C {lab_pin.sym} 920 630 0 1 {name=l53 lab=ib_stim4}
C {lab_pin.sym} 920 600 0 1 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 750 0 0 {name=MO5 l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 720 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 880 750 0 1 {name=l56 lab=pg}
C {lab_pin.sym} 920 780 0 1 {name=l57 lab=ib_stim5}
C {lab_pin.sym} 920 750 0 1 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 900 0 0 {name=MO6 l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 870 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 880 900 0 1 {name=l60 lab=pg}
C {lab_pin.sym} 920 930 0 1 {name=l61 lab=ib_stim6}
C {lab_pin.sym} 920 900 0 1 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1050 0 0 {name=MO7 l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1020 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 880 1050 0 1 {name=l64 lab=pg}
C {lab_pin.sym} 920 1080 0 1 {name=l65 lab=ib_stim7}
C {lab_pin.sym} 920 1050 0 1 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1200 0 0 {name=MO8 l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1170 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 880 1200 0 1 {name=l68 lab=pg}
C {lab_pin.sym} 920 1230 0 1 {name=l69 lab=ib_stim8}
C {lab_pin.sym} 920 1200 0 1 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1350 0 0 {name=MO9 l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1320 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 880 1350 0 1 {name=l72 lab=pg}
C {lab_pin.sym} 920 1380 0 1 {name=l73 lab=ib_stim9}
C {lab_pin.sym} 920 1350 0 1 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1500 0 0 {name=MO10 l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1470 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 880 1500 0 1 {name=l76 lab=pg}
C {lab_pin.sym} 920 1530 0 1 {name=l77 lab=ib_stim10}
C {lab_pin.sym} 920 1500 0 1 {name=l78 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1650 0 0 {name=MO11 l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1620 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 880 1650 0 1 {name=l80 lab=pg}
C {lab_pin.sym} 920 1680 0 1 {name=l81 lab=ib_stim11}
C {lab_pin.sym} 920 1650 0 1 {name=l82 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1800 0 0 {name=MO12 l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1770 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 880 1800 0 1 {name=l84 lab=pg}
C {lab_pin.sym} 920 1830 0 1 {name=l85 lab=ib_stim12}
C {lab_pin.sym} 920 1800 0 1 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1950 0 0 {name=MO13 l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1920 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 880 1950 0 1 {name=l88 lab=pg}
C {lab_pin.sym} 920 1980 0 1 {name=l89 lab=ib_stim13}
C {lab_pin.sym} 920 1950 0 1 {name=l90 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 2100 0 0 {name=MO14 l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2070 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 880 2100 0 1 {name=l92 lab=pg}
C {lab_pin.sym} 920 2130 0 1 {name=l93 lab=ib_stim14}
C {lab_pin.sym} 920 2100 0 1 {name=l94 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 2250 0 0 {name=MO15 l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2220 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 880 2250 0 1 {name=l96 lab=pg}
C {lab_pin.sym} 920 2280 0 1 {name=l97 lab=ib_stim15}
C {lab_pin.sym} 920 2250 0 1 {name=l98 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 2400 0 0 {name=MO16 l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2370 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 880 2400 0 1 {name=l100 lab=pg}
C {lab_pin.sym} 920 2430 0 1 {name=l101 lab=ib_col0}
C {lab_pin.sym} 920 2400 0 1 {name=l102 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 2550 0 0 {name=MO17 l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2520 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 880 2550 0 1 {name=l104 lab=pg}
C {lab_pin.sym} 920 2580 0 1 {name=l105 lab=ib_col1}
C {lab_pin.sym} 920 2550 0 1 {name=l106 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 2700 0 0 {name=MO18 l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2670 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 880 2700 0 1 {name=l108 lab=pg}
C {lab_pin.sym} 920 2730 0 1 {name=l109 lab=ib_col2}
C {lab_pin.sym} 920 2700 0 1 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 2850 0 0 {name=MO19 l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2820 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 880 2850 0 1 {name=l112 lab=pg}
C {lab_pin.sym} 920 2880 0 1 {name=l113 lab=ib_col3}
C {lab_pin.sym} 920 2850 0 1 {name=l114 lab=vdd}
T {wire loads} 1160 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=CW1 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l115 lab=pg}
C {lab_pin.sym} 1200 30 0 1 {name=l116 lab=vdd}
T {pg runs to the 20 outputs beside the units: about 1 mm of Metal2} 1240 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 150 0 0 {name=CW2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1200 120 0 1 {name=l117 lab=ib_stim0}
C {lab_pin.sym} 1200 180 0 1 {name=l118 lab=vss}
T {each output routed to its unit: about 300 um} 1240 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 300 0 0 {name=CW3 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1200 270 0 1 {name=l119 lab=ib_stim1}
C {lab_pin.sym} 1200 330 0 1 {name=l120 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 450 0 0 {name=CW4 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1200 420 0 1 {name=l121 lab=ib_stim2}
C {lab_pin.sym} 1200 480 0 1 {name=l122 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 600 0 0 {name=CW5 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1200 570 0 1 {name=l123 lab=ib_stim3}
C {lab_pin.sym} 1200 630 0 1 {name=l124 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 750 0 0 {name=CW6 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1200 720 0 1 {name=l125 lab=ib_stim4}
C {lab_pin.sym} 1200 780 0 1 {name=l126 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 900 0 0 {name=CW7 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1200 870 0 1 {name=l127 lab=ib_stim5}
C {lab_pin.sym} 1200 930 0 1 {name=l128 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1050 0 0 {name=CW8 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1200 1020 0 1 {name=l129 lab=ib_stim6}
C {lab_pin.sym} 1200 1080 0 1 {name=l130 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1200 0 0 {name=CW9 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 1 {name=l131 lab=ib_stim7}
C {lab_pin.sym} 1200 1230 0 1 {name=l132 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1350 0 0 {name=CW10 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1200 1320 0 1 {name=l133 lab=ib_stim8}
C {lab_pin.sym} 1200 1380 0 1 {name=l134 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1500 0 0 {name=CW11 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1200 1470 0 1 {name=l135 lab=ib_stim9}
C {lab_pin.sym} 1200 1530 0 1 {name=l136 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1650 0 0 {name=CW12 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1200 1620 0 1 {name=l137 lab=ib_stim10}
C {lab_pin.sym} 1200 1680 0 1 {name=l138 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1800 0 0 {name=CW13 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1200 1770 0 1 {name=l139 lab=ib_stim11}
C {lab_pin.sym} 1200 1830 0 1 {name=l140 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1950 0 0 {name=CW14 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1200 1920 0 1 {name=l141 lab=ib_stim12}
C {lab_pin.sym} 1200 1980 0 1 {name=l142 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 2100 0 0 {name=CW15 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1200 2070 0 1 {name=l143 lab=ib_stim13}
C {lab_pin.sym} 1200 2130 0 1 {name=l144 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 2250 0 0 {name=CW16 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1200 2220 0 1 {name=l145 lab=ib_stim14}
C {lab_pin.sym} 1200 2280 0 1 {name=l146 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 2400 0 0 {name=CW17 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1200 2370 0 1 {name=l147 lab=ib_stim15}
C {lab_pin.sym} 1200 2430 0 1 {name=l148 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 2550 0 0 {name=CW18 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1200 2520 0 1 {name=l149 lab=ib_col0}
C {lab_pin.sym} 1200 2580 0 1 {name=l150 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 2700 0 0 {name=CW19 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1200 2670 0 1 {name=l151 lab=ib_col1}
C {lab_pin.sym} 1200 2730 0 1 {name=l152 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 2850 0 0 {name=CW20 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1200 2820 0 1 {name=l153 lab=ib_col2}
C {lab_pin.sym} 1200 2880 0 1 {name=l154 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 3000 0 0 {name=CW21 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1200 2970 0 1 {name=l155 lab=ib_col3}
C {lab_pin.sym} 1200 3030 0 1 {name=l156 lab=vss}
