v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -120 60 -120 {}
L 4 60 -120 60 120 {}
L 4 60 120 -60 120 {}
L 4 -60 120 -60 -120 {}
L 4 0 -140 0 -120 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
L 4 0 120 0 140 {}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
L 4 -80 -100 -60 -100 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=ib dir=in}
L 4 -80 -80 -60 -80 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=sin dir=in}
L 4 -80 -60 -60 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=en dir=in}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=tx dir=in}
L 4 60 -80 80 -80 {}
B 5 77.5 -82.5 82.5 -77.5 {name=e dir=inout}
L 4 60 -60 80 -60 {}
B 5 77.5 -62.5 82.5 -57.5 {name=sel dir=out}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=fb dir=in}
T {vdd} 3 -120 0 0 0.15 0.15 {}
T {vss} 3 106 0 0 0.15 0.15 {}
T {ib} -58 -106 0 0 0.15 0.15 {}
T {sin} -58 -86 0 0 0.15 0.15 {}
T {en} -58 -66 0 0 0.15 0.15 {}
T {tx} -58 -46 0 0 0.15 0.15 {}
T {e} 52 -86 0 0 0.15 0.15 {}
T {sel} 40 -66 0 0 0.15 0.15 {}
T {fb} -58 -26 0 0 0.15 0.15 {}
T {@symname} -55 -160 0 0 0.2 0.2 {}
T {@name} -55 145 0 0 0.2 0.2 {}
