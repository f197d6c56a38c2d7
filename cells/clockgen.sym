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
L 4 -80 380 80 380 {}
L 4 -80 -20 -80 380 {}
L 4 80 -20 80 380 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=clk dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=rst dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=cal dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=bit dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=p1 dir=out}
B 5 97.5 17.5 102.5 22.5 {name=p1b dir=out}
B 5 97.5 37.5 102.5 42.5 {name=p1d dir=out}
B 5 97.5 57.5 102.5 62.5 {name=p1db dir=out}
B 5 97.5 77.5 102.5 82.5 {name=p2 dir=out}
B 5 97.5 97.5 102.5 102.5 {name=p2b dir=out}
B 5 97.5 117.5 102.5 122.5 {name=p2d dir=out}
B 5 97.5 137.5 102.5 142.5 {name=p2db dir=out}
B 5 97.5 157.5 102.5 162.5 {name=fh dir=out}
B 5 97.5 177.5 102.5 182.5 {name=fhb dir=out}
B 5 97.5 197.5 102.5 202.5 {name=fl dir=out}
B 5 97.5 217.5 102.5 222.5 {name=flb dir=out}
B 5 97.5 237.5 102.5 242.5 {name=si dir=out}
B 5 97.5 257.5 102.5 262.5 {name=sib dir=out}
B 5 97.5 277.5 102.5 282.5 {name=sc dir=out}
B 5 97.5 297.5 102.5 302.5 {name=scb dir=out}
B 5 97.5 317.5 102.5 322.5 {name=rs dir=out}
B 5 97.5 337.5 102.5 342.5 {name=rsb dir=out}
L 4 -100 0 -80 0 {}
T {vdd} -75 -6 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
T {vss} -75 14 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
T {clk} -75 34 0 0 0.15 0.15 {}
L 4 -100 60 -80 60 {}
T {rst} -75 54 0 0 0.15 0.15 {}
L 4 -100 80 -80 80 {}
T {cal} -75 74 0 0 0.15 0.15 {}
L 4 -100 100 -80 100 {}
T {bit} -75 94 0 0 0.15 0.15 {}
L 4 80 0 100 0 {}
T {p1} 75 -6 0 1 0.15 0.15 {}
L 4 80 20 100 20 {}
T {p1b} 75 14 0 1 0.15 0.15 {}
L 4 80 40 100 40 {}
T {p1d} 75 34 0 1 0.15 0.15 {}
L 4 80 60 100 60 {}
T {p1db} 75 54 0 1 0.15 0.15 {}
L 4 80 80 100 80 {}
T {p2} 75 74 0 1 0.15 0.15 {}
L 4 80 100 100 100 {}
T {p2b} 75 94 0 1 0.15 0.15 {}
L 4 80 120 100 120 {}
T {p2d} 75 114 0 1 0.15 0.15 {}
L 4 80 140 100 140 {}
T {p2db} 75 134 0 1 0.15 0.15 {}
L 4 80 160 100 160 {}
T {fh} 75 154 0 1 0.15 0.15 {}
L 4 80 180 100 180 {}
T {fhb} 75 174 0 1 0.15 0.15 {}
L 4 80 200 100 200 {}
T {fl} 75 194 0 1 0.15 0.15 {}
L 4 80 220 100 220 {}
T {flb} 75 214 0 1 0.15 0.15 {}
L 4 80 240 100 240 {}
T {si} 75 234 0 1 0.15 0.15 {}
L 4 80 260 100 260 {}
T {sib} 75 254 0 1 0.15 0.15 {}
L 4 80 280 100 280 {}
T {sc} 75 274 0 1 0.15 0.15 {}
L 4 80 300 100 300 {}
T {scb} 75 294 0 1 0.15 0.15 {}
L 4 80 320 100 320 {}
T {rs} 75 314 0 1 0.15 0.15 {}
L 4 80 340 100 340 {}
T {rsb} 75 334 0 1 0.15 0.15 {}
T {@symname} -40 -45 0 0 0.2 0.2 {}
T {@name} -40 385 0 0 0.2 0.2 {}
