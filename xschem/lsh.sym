v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -30 60 -30 60 30 -60 30 -60 -30 {}
L 4 -40 -30 -40 -50 {}
B 5 -42.5 -52.5 -37.5 -47.5 {name=vddd dir=inout}
T {vddd} -37 -28 0 0 0.15 0.15 {}
L 4 0 -30 0 -50 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdd dir=inout}
T {vdd} 3 -28 0 0 0.15 0.15 {}
L 4 40 30 40 50 {}
B 5 37.5 47.5 42.5 52.5 {name=vss dir=inout}
T {vss} 43 16 0 0 0.15 0.15 {}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=safe dir=in}
T {safe} -55 -16 0 0 0.15 0.15 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=a dir=in}
T {a} -55 4 0 0 0.15 0.15 {}
L 4 60 -10 80 -10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=y dir=out}
T {y} 55 -16 2 1 0.15 0.15 {}
T {@symname} -40 -60 0 0 0.2 0.2 {}
T {@name} 0 35 0 0 0.2 0.2 {}
