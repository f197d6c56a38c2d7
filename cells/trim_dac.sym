v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 220 80 220 {}
L 4 -80 -20 -80 220 {}
L 4 80 -20 80 220 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=t0 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=t1 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=t2 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=t3 dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=t4 dir=in}
B 5 -102.5 137.5 -97.5 142.5 {name=t5 dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=ia dir=out}
B 5 97.5 17.5 102.5 22.5 {name=ib dir=out}
B 5 -102.5 157.5 -97.5 162.5 {name=vcmi dir=in}
B 5 -102.5 177.5 -97.5 182.5 {name=ibias dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=icm dir=out}
L 4 -100 0 -80 0 {}
T {vdd} -75 -6 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
T {vss} -75 14 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
T {t0} -75 34 0 0 0.15 0.15 {}
L 4 -100 60 -80 60 {}
T {t1} -75 54 0 0 0.15 0.15 {}
L 4 -100 80 -80 80 {}
T {t2} -75 74 0 0 0.15 0.15 {}
L 4 -100 100 -80 100 {}
T {t3} -75 94 0 0 0.15 0.15 {}
L 4 -100 120 -80 120 {}
T {t4} -75 114 0 0 0.15 0.15 {}
L 4 -100 140 -80 140 {}
T {t5} -75 134 0 0 0.15 0.15 {}
L 4 80 0 100 0 {}
T {ia} 75 -6 0 1 0.15 0.15 {}
L 4 80 20 100 20 {}
T {ib} 75 14 0 1 0.15 0.15 {}
L 4 -100 160 -80 160 {}
T {vcmi} -75 154 0 0 0.15 0.15 {}
L 4 -100 180 -80 180 {}
T {ibias} -75 174 0 0 0.15 0.15 {}
L 4 80 40 100 40 {}
T {icm} 75 34 0 1 0.15 0.15 {}
T {@symname} -40 -45 0 0 0.2 0.2 {}
T {@name} -40 225 0 0 0.2 0.2 {}
