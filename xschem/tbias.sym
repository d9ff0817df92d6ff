v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -210 60 -210 60 210 -60 210 -60 -210 {}
L 4 -40 -210 -40 -230 {}
B 5 -42.5 -232.5 -37.5 -227.5 {name=vdd dir=inout}
T {vdd} -37 -208 0 0 0.15 0.15 {}
L 4 0 210 0 230 {}
B 5 -2.5 227.5 2.5 232.5 {name=vss dir=inout}
T {vss} 3 196 0 0 0.15 0.15 {}
L 4 60 -190 80 -190 {}
B 5 77.5 -192.5 82.5 -187.5 {name=ib_stim0 dir=out}
T {ib_stim0} 55 -196 2 1 0.15 0.15 {}
L 4 60 -170 80 -170 {}
B 5 77.5 -172.5 82.5 -167.5 {name=ib_stim1 dir=out}
T {ib_stim1} 55 -176 2 1 0.15 0.15 {}
L 4 60 -150 80 -150 {}
B 5 77.5 -152.5 82.5 -147.5 {name=ib_stim2 dir=out}
T {ib_stim2} 55 -156 2 1 0.15 0.15 {}
L 4 60 -130 80 -130 {}
B 5 77.5 -132.5 82.5 -127.5 {name=ib_stim3 dir=out}
T {ib_stim3} 55 -136 2 1 0.15 0.15 {}
L 4 60 -110 80 -110 {}
B 5 77.5 -112.5 82.5 -107.5 {name=ib_stim4 dir=out}
T {ib_stim4} 55 -116 2 1 0.15 0.15 {}
L 4 60 -90 80 -90 {}
B 5 77.5 -92.5 82.5 -87.5 {name=ib_stim5 dir=out}
T {ib_stim5} 55 -96 2 1 0.15 0.15 {}
L 4 60 -70 80 -70 {}
B 5 77.5 -72.5 82.5 -67.5 {name=ib_stim6 dir=out}
T {ib_stim6} 55 -76 2 1 0.15 0.15 {}
L 4 60 -50 80 -50 {}
B 5 77.5 -52.5 82.5 -47.5 {name=ib_stim7 dir=out}
T {ib_stim7} 55 -56 2 1 0.15 0.15 {}
L 4 60 -30 80 -30 {}
B 5 77.5 -32.5 82.5 -27.5 {name=ib_stim8 dir=out}
T {ib_stim8} 55 -36 2 1 0.15 0.15 {}
L 4 60 -10 80 -10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=ib_stim9 dir=out}
T {ib_stim9} 55 -16 2 1 0.15 0.15 {}
L 4 60 10 80 10 {}
B 5 77.5 7.5 82.5 12.5 {name=ib_stim10 dir=out}
T {ib_stim10} 55 4 2 1 0.15 0.15 {}
L 4 60 30 80 30 {}
B 5 77.5 27.5 82.5 32.5 {name=ib_stim11 dir=out}
T {ib_stim11} 55 24 2 1 0.15 0.15 {}
L 4 60 50 80 50 {}
B 5 77.5 47.5 82.5 52.5 {name=ib_stim12 dir=out}
T {ib_stim12} 55 44 2 1 0.15 0.15 {}
L 4 60 70 80 70 {}
B 5 77.5 67.5 82.5 72.5 {name=ib_stim13 dir=out}
T {ib_stim13} 55 64 2 1 0.15 0.15 {}
L 4 60 90 80 90 {}
B 5 77.5 87.5 82.5 92.5 {name=ib_stim14 dir=out}
T {ib_stim14} 55 84 2 1 0.15 0.15 {}
L 4 60 110 80 110 {}
B 5 77.5 107.5 82.5 112.5 {name=ib_stim15 dir=out}
T {ib_stim15} 55 104 2 1 0.15 0.15 {}
L 4 60 130 80 130 {}
B 5 77.5 127.5 82.5 132.5 {name=ib_col0 dir=out}
T {ib_col0} 55 124 2 1 0.15 0.15 {}
L 4 60 150 80 150 {}
B 5 77.5 147.5 82.5 152.5 {name=ib_col1 dir=out}
T {ib_col1} 55 144 2 1 0.15 0.15 {}
L 4 60 170 80 170 {}
B 5 77.5 167.5 82.5 172.5 {name=ib_col2 dir=out}
T {ib_col2} 55 164 2 1 0.15 0.15 {}
L 4 60 190 80 190 {}
B 5 77.5 187.5 82.5 192.5 {name=ib_col3 dir=out}
T {ib_col3} 55 184 2 1 0.15 0.15 {}
T {@symname} -40 -240 0 0 0.2 0.2 {}
T {@name} 0 215 0 0 0.2 0.2 {}
