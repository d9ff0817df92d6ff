v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stage2_core.sch: Miller OTA, C3/C4 = 10, pseudo-resistor stack} -300 -700 0 0 0.4 0.4 {}
C {iopin.sym} -280 -620 0 0 {name=p1 lab=vdd}
C {iopin.sym} -280 -590 0 0 {name=p2 lab=vss}
C {ipin.sym} -280 -560 0 0 {name=p3 lab=in}
C {ipin.sym} -280 -530 0 0 {name=p4 lab=vcm}
C {ipin.sym} -280 -500 0 0 {name=p5 lab=ib}
C {opin.sym} -280 -470 0 0 {name=p6 lab=out}
C {iopin.sym} -280 -440 0 0 {name=p7 lab=fb}
C {ipin.sym} -280 -410 0 0 {name=p8 lab=rst}
T {bias and input stage} -40 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -300 0 0 {name=MB0 l=6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l8 lab=ib}
C {lab_pin.sym} -20 -300 0 0 {name=l9 lab=ib}
C {lab_pin.sym} 20 -270 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 20 -300 0 1 {name=l11 lab=vss}
T {ib diode 6/6: long, so the tail follows ib over supply} 60 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -150 0 0 {name=MT l=6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l12 lab=tail}
C {lab_pin.sym} -20 -150 0 0 {name=l13 lab=ib}
C {lab_pin.sym} 20 -120 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 20 -150 0 1 {name=l15 lab=vss}
T {tail = I_s2, as MB0} 60 -170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l16 lab=d1}
C {lab_pin.sym} -20 0 0 0 {name=l17 lab=inn}
C {lab_pin.sym} 20 30 0 1 {name=l18 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l19 lab=vss}
T {W/L = 0.5/4 at I_s2/2: core density and L, gm 3.5 uS} 60 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 150 0 0 {name=M2 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l20 lab=x}
C {lab_pin.sym} -20 150 0 0 {name=l21 lab=vcm}
C {lab_pin.sym} 20 180 0 1 {name=l22 lab=tail}
C {lab_pin.sym} 20 150 0 1 {name=l23 lab=vss}
T {matched to M1} 60 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=M3 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l24 lab=d1}
C {lab_pin.sym} -20 300 0 0 {name=l25 lab=d1}
C {lab_pin.sym} 20 270 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 20 300 0 1 {name=l27 lab=vdd}
T {load diode, L = 4 for gain} 60 280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 450 0 0 {name=M4 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 480 0 1 {name=l28 lab=x}
C {lab_pin.sym} -20 450 0 0 {name=l29 lab=d1}
C {lab_pin.sym} 20 420 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 20 450 0 1 {name=l31 lab=vdd}
T {matched to M3} 60 430 0 0 0.25 0.25 {}
T {output stage} 460 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -300 0 0 {name=M6 l=4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -270 0 1 {name=l32 lab=out}
C {lab_pin.sym} 480 -300 0 0 {name=l33 lab=x}
C {lab_pin.sym} 520 -330 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 520 -300 0 1 {name=l35 lab=vdd}
T {4 x M3 density: 2 I_s2, gm ~ 10 uS} 560 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -150 0 0 {name=M7A l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -180 0 1 {name=l36 lab=out}
C {lab_pin.sym} 480 -150 0 0 {name=l37 lab=ib}
C {lab_pin.sym} 520 -120 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 520 -150 0 1 {name=l39 lab=vss}
T {sink I_s2} 560 -170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=M7B l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l40 lab=out}
C {lab_pin.sym} 480 0 0 0 {name=l41 lab=ib}
C {lab_pin.sym} 520 30 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 520 0 0 1 {name=l43 lab=vss}
T {sink I_s2} 560 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 150 0 0 {name=MZ l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 180 0 1 {name=l44 lab=cz}
C {lab_pin.sym} 480 150 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 520 120 0 1 {name=l46 lab=x}
C {lab_pin.sym} 520 150 0 1 {name=l47 lab=vdd}
T {triode MOS nulling resistor} 560 130 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 500 330 0 0 {name=CC model=cap_cmim w=23u l=23u m=1 spiceprefix=X}
C {lab_pin.sym} 500 300 0 1 {name=l48 lab=cz}
C {lab_pin.sym} 500 360 0 1 {name=l49 lab=out}
T {Cc 0.80 pF: channel fh 50 kHz at code 11, tt, first stage extracted} 530 320 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 500 480 0 0 {name=CPX model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 450 0 1 {name=l50 lab=x}
C {lab_pin.sym} 500 510 0 1 {name=l51 lab=vss}
T {wire} 530 470 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 700 480 0 0 {name=CPO model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 700 450 0 1 {name=l52 lab=out}
C {lab_pin.sym} 700 510 0 1 {name=l53 lab=vss}
T {wire} 730 470 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 900 480 0 0 {name=CPI model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 450 0 1 {name=l54 lab=inn}
C {lab_pin.sym} 900 510 0 1 {name=l55 lab=vss}
T {wire} 930 470 0 0 0.25 0.25 {}
T {feedback caps} 1060 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -300 0 0 {name=C3[9:0] model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -330 0 1 {name=l56 lab=in}
C {lab_pin.sym} 1100 -270 0 1 {name=l57 lab=inn}
T {C3: 10 units of 48.7 fF} 1130 -310 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -150 0 0 {name=C4 model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -180 0 1 {name=l58 lab=fb}
C {lab_pin.sym} 1100 -120 0 1 {name=l59 lab=inn}
T {C4: 1 unit, gain 10} 1130 -160 0 0 0.25 0.25 {}
T {nA references for the stack} 1060 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 100 0 0 {name=MNX l=30u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 70 0 1 {name=l60 lab=pb}
C {lab_pin.sym} 1080 100 0 0 {name=l61 lab=ib}
C {lab_pin.sym} 1120 130 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 1120 100 0 1 {name=l63 lab=vss}
T {1/100 of MB0 W/L: ~8 nA} 1160 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 250 0 0 {name=MPX l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 280 0 1 {name=l64 lab=pb}
C {lab_pin.sym} 1080 250 0 0 {name=l65 lab=pb}
C {lab_pin.sym} 1120 220 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 1120 250 0 1 {name=l67 lab=vdd}
T {diode, weak inversion} 1160 230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 400 0 0 {name=MPY l=8u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 430 0 1 {name=l68 lab=nr}
C {lab_pin.sym} 1080 400 0 0 {name=l69 lab=pb}
C {lab_pin.sym} 1120 370 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 1120 400 0 1 {name=l71 lab=vdd}
T {1/10 of MPX, a unit of MS: 2 x I1} 1160 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 550 0 0 {name=MNY l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 520 0 1 {name=l72 lab=nr}
C {lab_pin.sym} 1080 550 0 0 {name=l73 lab=nr}
C {lab_pin.sym} 1120 580 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 1120 550 0 1 {name=l75 lab=vss}
T {diode at 2 x I1; MN = half} 1160 530 0 0 0.25 0.25 {}
T {pseudo-resistor stack, fb to inn} 1560 -420 0 0 0.3 0.3 {}
C {stage2_prel.sym} 1700 -300 0 0 {name=XE1}
C {lab_pin.sym} 1620 -300 0 0 {name=l76 lab=fb}
C {lab_pin.sym} 1780 -300 0 1 {name=l77 lab=n1}
C {lab_pin.sym} 1780 -280 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 1780 -260 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1620 -280 0 0 {name=l80 lab=nr}
C {lab_pin.sym} 1620 -260 0 0 {name=l81 lab=pb}
C {stage2_prel.sym} 1700 -170 0 0 {name=XE2}
C {lab_pin.sym} 1620 -170 0 0 {name=l82 lab=n1}
C {lab_pin.sym} 1780 -170 0 1 {name=l83 lab=n2}
C {lab_pin.sym} 1780 -150 0 1 {name=l84 lab=vdd}
C {lab_pin.sym} 1780 -130 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1620 -150 0 0 {name=l86 lab=nr}
C {lab_pin.sym} 1620 -130 0 0 {name=l87 lab=pb}
C {stage2_prel.sym} 1700 -40 0 0 {name=XE3}
C {lab_pin.sym} 1620 -40 0 0 {name=l88 lab=n2}
C {lab_pin.sym} 1780 -40 0 1 {name=l89 lab=n3}
C {lab_pin.sym} 1780 -20 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 1780 0 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1620 -20 0 0 {name=l92 lab=nr}
C {lab_pin.sym} 1620 0 0 0 {name=l93 lab=pb}
C {stage2_prel.sym} 1700 90 0 0 {name=XE4}
C {lab_pin.sym} 1620 90 0 0 {name=l94 lab=n3}
C {lab_pin.sym} 1780 90 0 1 {name=l95 lab=n4}
C {lab_pin.sym} 1780 110 0 1 {name=l96 lab=vdd}
C {lab_pin.sym} 1780 130 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 1620 110 0 0 {name=l98 lab=nr}
C {lab_pin.sym} 1620 130 0 0 {name=l99 lab=pb}
C {stage2_prel.sym} 1700 220 0 0 {name=XE5}
C {lab_pin.sym} 1620 220 0 0 {name=l100 lab=n4}
C {lab_pin.sym} 1780 220 0 1 {name=l101 lab=n5}
C {lab_pin.sym} 1780 240 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 1780 260 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1620 240 0 0 {name=l104 lab=nr}
C {lab_pin.sym} 1620 260 0 0 {name=l105 lab=pb}
C {stage2_prel.sym} 1700 350 0 0 {name=XE6}
C {lab_pin.sym} 1620 350 0 0 {name=l106 lab=n5}
C {lab_pin.sym} 1780 350 0 1 {name=l107 lab=n6}
C {lab_pin.sym} 1780 370 0 1 {name=l108 lab=vdd}
C {lab_pin.sym} 1780 390 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 1620 370 0 0 {name=l110 lab=nr}
C {lab_pin.sym} 1620 390 0 0 {name=l111 lab=pb}
C {stage2_prel.sym} 1700 480 0 0 {name=XE7}
C {lab_pin.sym} 1620 480 0 0 {name=l112 lab=n6}
C {lab_pin.sym} 1780 480 0 1 {name=l113 lab=n7}
C {lab_pin.sym} 1780 500 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 1780 520 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1620 500 0 0 {name=l116 lab=nr}
C {lab_pin.sym} 1620 520 0 0 {name=l117 lab=pb}
C {stage2_prel.sym} 1700 610 0 0 {name=XE8}
C {lab_pin.sym} 1620 610 0 0 {name=l118 lab=n7}
C {lab_pin.sym} 1780 610 0 1 {name=l119 lab=inn}
C {lab_pin.sym} 1780 630 0 1 {name=l120 lab=vdd}
C {lab_pin.sym} 1780 650 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 1620 630 0 0 {name=l122 lab=nr}
C {lab_pin.sym} 1620 650 0 0 {name=l123 lab=pb}
T {8 elements: 62 mV each at 0.5 V peak} 1820 -300 0 0 0.2 0.2 {}
T {settle switch across C4} 2300 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 -300 0 0 {name=MRS l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 -330 0 1 {name=lrs1a lab=fb}
C {lab_pin.sym} 2320 -300 0 0 {name=lrs1b lab=rst}
C {lab_pin.sym} 2360 -270 0 1 {name=lrs1c lab=inn}
C {lab_pin.sym} 2360 -300 0 1 {name=lrs1d lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 -150 0 0 {name=MRD l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 -180 0 1 {name=lrs2a lab=inn}
C {lab_pin.sym} 2320 -150 0 0 {name=lrs2b lab=rstb}
C {lab_pin.sym} 2360 -120 0 1 {name=lrs2c lab=inn}
C {lab_pin.sym} 2360 -150 0 1 {name=lrs2d lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 0 0 0 {name=MRP l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 -30 0 1 {name=lrs3a lab=vdd}
C {lab_pin.sym} 2320 0 0 0 {name=lrs3b lab=rst}
C {lab_pin.sym} 2360 30 0 1 {name=lrs3c lab=rstb}
C {lab_pin.sym} 2360 0 0 1 {name=lrs3d lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 150 0 0 {name=MRN l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 120 0 1 {name=lrs4a lab=rstb}
C {lab_pin.sym} 2320 150 0 0 {name=lrs4b lab=rst}
C {lab_pin.sym} 2360 180 0 1 {name=lrs4c lab=vss}
C {lab_pin.sym} 2360 150 0 1 {name=lrs4d lab=vss}
T {0.6/0.45, 12 kohm on: C3 and the output settle in ns; min size for its channel charge; one junction on inn leaks fA at ff_hot} 2400 -320 0 0 0.2 0.2 {}
T {dummy 0.3/0.45 on inn, on when MRS is off: takes MRS's overlap and half its channel charge (same Vgs, tracks the corners)} 2400 -170 0 0 0.2 0.2 {}
T {rst complement from vdd} 2400 -20 0 0 0.2 0.2 {}
