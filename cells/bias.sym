v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 -60 110 60 110 {}
L 4 -60 -10 -60 110 {}
L 4 60 -10 60 110 {}
L 7 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=vdd dir=inout}
T {vdd} -55 4 0 0 0.15 0.15 {}
L 7 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=vss dir=inout}
T {vss} -55 24 0 0 0.15 0.15 {}
L 7 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=ib1 dir=inout}
T {ib1} -55 44 0 0 0.15 0.15 {}
L 7 -80 70 -60 70 {}
B 5 -82.5 67.5 -77.5 72.5 {name=ib2 dir=inout}
T {ib2} -55 64 0 0 0.15 0.15 {}
L 7 -80 90 -60 90 {}
B 5 -82.5 87.5 -77.5 92.5 {name=ibt dir=inout}
T {ibt} -55 84 0 0 0.15 0.15 {}
T {@symname} -50 120 0 0 0.2 0.2 {}
T {@name} -50 -30 0 0 0.2 0.2 {}
