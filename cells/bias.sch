v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -160 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -120 0 0 {name=p3 lab=ib1}
C {iopin.sym} -600 -80 0 0 {name=p4 lab=ib2}
C {iopin.sym} -600 -40 0 0 {name=p5 lab=ibt}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l1 lab=pbias}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 20 -230 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
T {long l for mirror accuracy} 40 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=M2 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -170 0 1 {name=l5 lab=nbias}
C {lab_pin.sym} 180 -200 0 0 {name=l6 lab=pbias}
C {lab_pin.sym} 220 -230 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 220 -200 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M3 l=2u w=16.0u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=pbias}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=degen}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=vss}
T {4x the diode, k = 4} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M4 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l13 lab=nbias}
C {lab_pin.sym} 180 0 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 220 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l16 lab=vss}
T {unit diode, 2 uA} 240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R1 model=rppd w=0.5u l=17u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l17 lab=degen}
C {lab_pin.sym} 0 230 0 1 {name=l18 lab=degen1}
T {sets gm of the unit to about 1/r} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 80 200 0 0 {name=R2 model=rppd w=0.5u l=17u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 80 170 0 1 {name=l19 lab=degen1}
C {lab_pin.sym} 80 230 0 1 {name=l20 lab=degen2}
C {sg13g2_pr/rppd.sym} 160 200 0 0 {name=R3 model=rppd w=0.5u l=17u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 160 170 0 1 {name=l21 lab=degen2}
C {lab_pin.sym} 160 230 0 1 {name=l22 lab=degen3}
C {sg13g2_pr/rppd.sym} 240 200 0 0 {name=R4 model=rppd w=0.5u l=17u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 240 170 0 1 {name=l23 lab=degen3}
C {lab_pin.sym} 240 230 0 1 {name=l24 lab=degen4}
C {sg13g2_pr/rppd.sym} 320 200 0 0 {name=R5 model=rppd w=0.5u l=17u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l25 lab=degen4}
C {lab_pin.sym} 320 230 0 1 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=M5 l=20u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -170 0 1 {name=l27 lab=start}
C {lab_pin.sym} 380 -200 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 420 -230 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 420 -200 0 1 {name=l30 lab=vdd}
T {weak pull-up, under 0.5 uA} 440 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M6 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l31 lab=start}
C {lab_pin.sym} 380 0 0 0 {name=l32 lab=nbias}
C {lab_pin.sym} 420 30 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l34 lab=vss}
T {2x the unit, pulls start low once running} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=M7 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l35 lab=pbias}
C {lab_pin.sym} 580 -100 0 0 {name=l36 lab=start}
C {lab_pin.sym} 620 -70 0 1 {name=l37 lab=nbias}
C {lab_pin.sym} 620 -100 0 1 {name=l38 lab=vss}
T {kicks current through both diodes} 640 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M8 l=2u w=20.0u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l39 lab=ib1}
C {lab_pin.sym} 780 0 0 0 {name=l40 lab=nbias}
C {lab_pin.sym} 820 30 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l42 lab=vss}
T {5x the unit, 10 uA} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M9 l=2u w=12.0u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l43 lab=ib2}
C {lab_pin.sym} 980 0 0 0 {name=l44 lab=nbias}
C {lab_pin.sym} 1020 30 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=l46 lab=vss}
T {3x the unit, 6 uA} 1040 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M10 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l47 lab=ibt}
C {lab_pin.sym} 1180 0 0 0 {name=l48 lab=nbias}
C {lab_pin.sym} 1220 30 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l50 lab=vss}
T {unit, 2 uA} 1240 -60 0 0 0.2 0.2 {}
T {typed out by cells/bias.tcl, edit that file} -600 -280 0 0 0.2 0.2 {}
