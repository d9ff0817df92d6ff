v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -350 0 0 {name=p1 lab=vdd}
C {ipin.sym} -200 -330 0 0 {name=p2 lab=vddd}
C {iopin.sym} -200 -310 0 0 {name=p3 lab=vss}
C {opin.sym} -200 -290 0 0 {name=p4 lab=safe}
T {por.sch: power-on reset of the tile, in the vdd domain} -200 -420 0 0 0.5 0.5 {}
T {safe (3.3 V logic, high = hold the tile safe) is high while vdd or vddd is low and for at least 100 us after both are up.} -200 -370 0 0 0.3 0.3 {}
T {Reset of the timer: nd high while vddd is below about 0.75 V, u high while vdd is below about 2.5 V} -200 -340 0 0 0.3 0.3 {}
T {Timer: a current of a few nA, mirrored from the reference, charges Ct} -200 -310 0 0 0.3 0.3 {}
T {In DC with both supplies up, t sits at vdd and safe is low (released): a tile bench can start from an operating point.} -200 -280 0 0 0.3 0.3 {}
T {reference} -40 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPs1 l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=r1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {three 0.3/100 in series, gate at vss: about 90 nA, strong inversion, set by vdd - Vtp: spread about 2x over corners} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 150 0 0 {name=MPs2 l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l5 lab=r1}
C {lab_pin.sym} -20 150 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 20 180 0 1 {name=l7 lab=r2}
C {lab_pin.sym} 20 150 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MPs3 l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l9 lab=r2}
C {lab_pin.sym} -20 300 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 20 330 0 1 {name=l11 lab=nb}
C {lab_pin.sym} 20 300 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 450 0 0 {name=MNb l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=l13 lab=nb}
C {lab_pin.sym} -20 450 0 1 {name=l14 lab=nb}
C {lab_pin.sym} 20 480 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 450 0 1 {name=l16 lab=vss}
T {NMOS diode of the reference} 40 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MNp l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l17 lab=pb}
C {lab_pin.sym} -20 600 0 1 {name=l18 lab=nb}
C {lab_pin.sym} 20 630 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l20 lab=vss}
T {half of MNb: about 45 nA into the PMOS diode} 40 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 750 0 0 {name=MPb l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -20 750 0 1 {name=l22 lab=pb}
C {lab_pin.sym} 20 780 0 1 {name=l23 lab=pb}
C {lab_pin.sym} 20 750 0 1 {name=l24 lab=vdd}
T {PMOS diode: the pull-ups and the timer mirror it} 40 730 0 0 0.2 0.2 {}
T {vddd detector} 260 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MPd l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 280 0 0 1 {name=l26 lab=pb}
C {lab_pin.sym} 320 30 0 1 {name=l27 lab=nd}
C {lab_pin.sym} 320 0 0 1 {name=l28 lab=vdd}
T {1/4 of MPb: about 11 nA pull-up on nd} 340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 150 0 0 {name=MNd l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 120 0 1 {name=l29 lab=nd}
C {lab_pin.sym} 280 150 0 1 {name=l30 lab=vddd}
C {lab_pin.sym} 320 180 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 320 150 0 1 {name=l32 lab=vss}
T {0.3/40 at gate vddd: sinks 11 nA above about 0.75 V (0.9 V at ss, 0 C), below the 1.08 V low corner} 340 130 0 0 0.2 0.2 {}
T {vdd detector} 560 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MPa1 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 580 0 0 1 {name=l34 lab=ga}
C {lab_pin.sym} 620 30 0 1 {name=l35 lab=ga}
C {lab_pin.sym} 620 0 0 1 {name=l36 lab=vdd}
T {three PMOS diodes, each in its own well (no body effect): g = vdd - 3 Vsg} 640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 150 0 0 {name=MPa2 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 120 0 1 {name=l37 lab=ga}
C {lab_pin.sym} 580 150 0 1 {name=l38 lab=gb}
C {lab_pin.sym} 620 180 0 1 {name=l39 lab=gb}
C {lab_pin.sym} 620 150 0 1 {name=l40 lab=ga}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 300 0 0 {name=MPa3 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l41 lab=gb}
C {lab_pin.sym} 580 300 0 1 {name=l42 lab=g}
C {lab_pin.sym} 620 330 0 1 {name=l43 lab=g}
C {lab_pin.sym} 620 300 0 1 {name=l44 lab=gb}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 450 0 0 {name=MNg l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 420 0 1 {name=l45 lab=g}
C {lab_pin.sym} 580 450 0 1 {name=l46 lab=nb}
C {lab_pin.sym} 620 480 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 620 450 0 1 {name=l48 lab=vss}
T {bleeder, 1/4 of MNb: about 22 nA down the diodes} 640 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 600 0 0 {name=MPu l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 580 600 0 1 {name=l50 lab=pb}
C {lab_pin.sym} 620 630 0 1 {name=l51 lab=u}
C {lab_pin.sym} 620 600 0 1 {name=l52 lab=vdd}
T {as MPd: about 11 nA pull-up on u} 640 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 750 0 0 {name=MNu l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 720 0 1 {name=l53 lab=u}
C {lab_pin.sym} 580 750 0 1 {name=l54 lab=g}
C {lab_pin.sym} 620 780 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 620 750 0 1 {name=l56 lab=vss}
T {turns on once g passes its threshold: vdd above about 2.5 V} 640 730 0 0 0.2 0.2 {}
T {timer} 860 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MPt l=40u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 880 0 0 1 {name=l58 lab=pb}
C {lab_pin.sym} 920 30 0 1 {name=l59 lab=t}
C {lab_pin.sym} 920 0 0 1 {name=l60 lab=vdd}
T {0.3/40 against MPb 2/10: 1/27, about 1.7 nA: Ct to the trip in about 150 us} 940 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 150 0 0 {name=Ct model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} 900 120 0 1 {name=l61 lab=t}
C {lab_pin.sym} 900 180 0 1 {name=l62 lab=vss}
T {0.26 pF (169 um2): with 1.7 nA and a trip near 1.5 V, about 150 us at tt; at least 100 us at ff_hot, the fastest corner} 940 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 300 0 0 {name=MNr1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l63 lab=t}
C {lab_pin.sym} 880 300 0 1 {name=l64 lab=nd}
C {lab_pin.sym} 920 330 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 920 300 0 1 {name=l66 lab=vss}
T {reset while vddd is low} 940 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 450 0 0 {name=MNr2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 420 0 1 {name=l67 lab=t}
C {lab_pin.sym} 880 450 0 1 {name=l68 lab=u}
C {lab_pin.sym} 920 480 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 920 450 0 1 {name=l70 lab=vss}
T {reset while vdd is low} 940 430 0 0 0.2 0.2 {}
T {output} 1160 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MN1 l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l71 lab=x}
C {lab_pin.sym} 1180 0 0 1 {name=l72 lab=t}
C {lab_pin.sym} 1220 30 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l74 lab=vss}
T {inv1: long so that its crowbar current is small while t rises slowly} 1240 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 150 0 0 {name=MP1 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 120 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1180 150 0 1 {name=l76 lab=t}
C {lab_pin.sym} 1220 180 0 1 {name=l77 lab=x}
C {lab_pin.sym} 1220 150 0 1 {name=l78 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 300 0 0 {name=MPf l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1180 300 0 1 {name=l80 lab=x}
C {lab_pin.sym} 1220 330 0 1 {name=l81 lab=t}
C {lab_pin.sym} 1220 300 0 1 {name=l82 lab=vdd}
T {positive feedback: once x falls, t snaps to vdd} 1240 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 450 0 0 {name=MN2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 420 0 1 {name=l83 lab=y}
C {lab_pin.sym} 1180 450 0 1 {name=l84 lab=x}
C {lab_pin.sym} 1220 480 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1220 450 0 1 {name=l86 lab=vss}
T {inv2} 1240 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=MP2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1180 600 0 1 {name=l88 lab=x}
C {lab_pin.sym} 1220 630 0 1 {name=l89 lab=y}
C {lab_pin.sym} 1220 600 0 1 {name=l90 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 750 0 0 {name=MN3 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 720 0 1 {name=l91 lab=safe}
C {lab_pin.sym} 1180 750 0 1 {name=l92 lab=y}
C {lab_pin.sym} 1220 780 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 1220 750 0 1 {name=l94 lab=vss}
T {inv3: releases about 1 pF (135 shifters and their wire) in a few ns} 1240 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 900 0 0 {name=MP3 l=0.4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1180 900 0 1 {name=l96 lab=y}
C {lab_pin.sym} 1220 930 0 1 {name=l97 lab=safe}
C {lab_pin.sym} 1220 900 0 1 {name=l98 lab=vdd}
T {W/L = 40: while vdd rises through the PMOS threshold safe must follow vdd faster than any shifter's output can rise into its 20 fF} 1240 880 0 0 0.2 0.2 {}
