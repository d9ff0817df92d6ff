v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 0 -100 0 -80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
L 4 0 80 0 100 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 4 -80 -60 -60 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=in dir=in}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=ib dir=in}
L 4 60 -40 80 -40 {}
B 5 77.5 -42.5 82.5 -37.5 {name=out dir=out}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=fb dir=in}
T {vdd} 3 -80 0 0 0.15 0.15 {}
T {vss} 3 66 0 0 0.15 0.15 {}
T {in} -58 -66 0 0 0.15 0.15 {}
T {ib} -58 -46 0 0 0.15 0.15 {}
T {out} 40 -46 0 0 0.15 0.15 {}
T {fb} -58 -26 0 0 0.15 0.15 {}
T {@symname} -55 -120 0 0 0.2 0.2 {}
T {@name} -55 105 0 0 0.2 0.2 {}
