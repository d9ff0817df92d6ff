v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} -40 -80 0 0 0.2 0.2 {}
L 7 -80 -50 -60 -50 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=vdd dir=inout}
T {vdd} -55 -56 0 0 0.15 0.15 {}
L 7 -80 -25 -60 -25 {}
B 5 -82.5 -27.5 -77.5 -22.5 {name=vss dir=inout}
T {vss} -55 -31 0 0 0.15 0.15 {}
L 7 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=in dir=in}
T {in} -55 -6 0 0 0.15 0.15 {}
L 7 -80 25 -60 25 {}
B 5 -82.5 22.5 -77.5 27.5 {name=vcm dir=in}
T {vcm} -55 19 0 0 0.15 0.15 {}
L 7 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=ib dir=inout}
T {ib} -55 44 0 0 0.15 0.15 {}
L 7 60 -20 80 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=out dir=out}
T {out} 35 -26 0 0 0.15 0.15 {}
L 7 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=fb dir=inout}
T {fb} 35 14 0 0 0.15 0.15 {}
L 7 60 50 80 50 {}
B 5 77.5 47.5 82.5 52.5 {name=rst dir=in}
T {rst} 35 44 0 0 0.15 0.15 {}
