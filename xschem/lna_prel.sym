v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -20 60 -20 60 90 -60 90 -60 -20 {}
T {lna_prel} -55 -40 0 0 0.2 0.2 {}
T {@name} -55 95 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=a dir=inout}
L 4 -80 0 -60 0 {}
T {a} -55 -6 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=b dir=inout}
L 4 80 0 60 0 {}
T {b} 20 -6 0 0 0.15 0.15 {}
B 5 77.5 27.5 82.5 32.5 {name=vdd dir=inout}
L 4 80 30 60 30 {}
T {vdd} 20 24 0 0 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=vss dir=inout}
L 4 80 60 60 60 {}
T {vss} 20 54 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=nref dir=in}
L 4 -80 30 -60 30 {}
T {nref} -55 24 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=pref dir=in}
L 4 -80 60 -60 60 {}
T {pref} -55 54 0 0 0.15 0.15 {}
