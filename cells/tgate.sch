v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {the symbol format repeats the wn and wp defaults
before @symname because xschem puts no template
parameters on a top-level .subckt line} -200 -260 0 0 0.2 0.2 {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=a}
C {iopin.sym} -200 -60 0 0 {name=p2 lab=b}
C {ipin.sym} -200 -20 0 0 {name=p3 lab=en}
C {ipin.sym} -200 20 0 0 {name=p4 lab=enb}
C {iopin.sym} -200 60 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 100 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M1 l=0.13u w=\{wn\} ng=\{max(1,ceil(wn/4u-0.01))\} m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum l for low ron, fingers of 4u at most} 40 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 70 0 1 {name=l1 lab=a}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 130 0 1 {name=l3 lab=b}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M2 l=0.13u w=\{wp\} ng=\{max(1,ceil(wp/4u-0.01))\} m=1 model=sg13_lv_pmos spiceprefix=X}
T {wp about twice wn for a balanced ron} 40 -140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -130 0 1 {name=l5 lab=a}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=enb}
C {lab_pin.sym} 20 -70 0 1 {name=l7 lab=b}
C {lab_pin.sym} 20 -100 0 1 {name=l8 lab=vdd}
