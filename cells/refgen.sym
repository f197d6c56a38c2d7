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
L 4 -80 80 80 80 {}
L 4 -80 -20 -80 80 {}
L 4 80 -20 80 80 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vrefp dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=vrefn dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=vcmo dir=out}
B 5 97.5 17.5 102.5 22.5 {name=vcmi dir=out}
B 5 -102.5 37.5 -97.5 42.5 {name=vss dir=inout}
L 4 -100 0 -80 0 {}
T {vrefp} -75 -6 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
T {vrefn} -75 14 0 0 0.15 0.15 {}
L 4 80 0 100 0 {}
T {vcmo} 75 -6 0 1 0.15 0.15 {}
L 4 80 20 100 20 {}
T {vcmi} 75 14 0 1 0.15 0.15 {}
L 4 -100 40 -80 40 {}
T {vss} -75 34 0 0 0.15 0.15 {}
T {@symname} -40 -45 0 0 0.2 0.2 {}
T {@name} -40 85 0 0 0.2 0.2 {}
