v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 0 {}
L 4 -60 40 60 0 {}
L 4 -60 -40 -60 40 {}
L 4 0 -60 0 -20 {}
L 4 0 20 0 60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -20 40 {}
L 4 -20 40 -20 33 {}
L 4 60 0 80 0 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=in dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=ib dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=fb dir=in}
T {+} -55 -28 0 0 0.2 0.2 {}
T {-} -55 12 0 0 0.2 0.2 {}
T {vdd} 5 -60 0 0 0.15 0.15 {}
T {vss} 5 45 0 0 0.15 0.15 {}
T {in} -78 -34 0 0 0.15 0.15 {}
T {fb} -78 6 0 0 0.15 0.15 {}
T {ib} -78 44 0 0 0.15 0.15 {}
T {out} 62 -14 0 0 0.15 0.15 {}
T {@symname} -40 -70 0 0 0.2 0.2 {}
T {@name} 10 30 0 0 0.2 0.2 {}
