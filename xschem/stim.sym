v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 60 -100 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -100 {}
L 4 0 -120 0 -100 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
L 4 0 100 0 120 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
L 4 -80 -80 -60 -80 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=ib dir=in}
L 4 -80 -60 -60 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=sin dir=in}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=en dir=in}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=tx dir=in}
L 4 60 -60 80 -60 {}
B 5 77.5 -62.5 82.5 -57.5 {name=e dir=inout}
T {vdd} 3 -100 0 0 0.15 0.15 {}
T {vss} 3 86 0 0 0.15 0.15 {}
T {ib} -58 -86 0 0 0.15 0.15 {}
T {sin} -58 -66 0 0 0.15 0.15 {}
T {en} -58 -46 0 0 0.15 0.15 {}
T {tx} -58 -26 0 0 0.15 0.15 {}
T {e} 52 -66 0 0 0.15 0.15 {}
T {@symname} -55 -140 0 0 0.2 0.2 {}
T {@name} -55 125 0 0 0.2 0.2 {}
