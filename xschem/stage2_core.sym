v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -20 60 -20 60 80 -60 80 -60 -20 {}
T {stage2_core} -55 -40 0 0 0.2 0.2 {}
T {@name} -55 85 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=vdd dir=inout}
L 4 80 0 60 0 {}
T {vdd} 20 -6 0 0 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=vss dir=inout}
L 4 80 20 60 20 {}
T {vss} 20 14 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=in dir=in}
L 4 -80 0 -60 0 {}
T {in} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vcm dir=in}
L 4 -80 20 -60 20 {}
T {vcm} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=ib dir=in}
L 4 -80 40 -60 40 {}
T {ib} -55 34 0 0 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=out dir=out}
L 4 80 40 60 40 {}
T {out} 20 34 0 0 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=fb dir=inout}
L 4 80 60 60 60 {}
T {fb} 20 54 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=rst dir=in}
L 4 -80 60 -60 60 {}
T {rst} -55 54 0 0 0.15 0.15 {}
