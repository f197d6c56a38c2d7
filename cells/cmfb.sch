v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -320 0 0 {name=p3 lab=outp}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=outn}
C {opin.sym} -600 -240 0 0 {name=p5 lab=cmctl}
C {ipin.sym} -600 -200 0 0 {name=p6 lab=cmref}
C {ipin.sym} -600 -160 0 0 {name=p7 lab=vcmo}
C {ipin.sym} -600 -120 0 0 {name=p8 lab=p1}
C {ipin.sym} -600 -80 0 0 {name=p9 lab=p1b}
C {ipin.sym} -600 -40 0 0 {name=p10 lab=p2}
C {ipin.sym} -600 0 0 0 {name=p11 lab=p2b}
C {sg13g2_pr/cap_cmim.sym} 0 -400 0 0 {name=C1 model=cap_cmim w=7.07u l=7.07u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -430 0 1 {name=l1 lab=cmctl}
C {lab_pin.sym} 0 -370 0 1 {name=l2 lab=outp}
T {cr} 40 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -400 0 0 {name=C2 model=cap_cmim w=7.07u l=7.07u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -430 0 1 {name=l3 lab=cmctl}
C {lab_pin.sym} 200 -370 0 1 {name=l4 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 400 -400 0 0 {name=C3 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -430 0 1 {name=l5 lab=sharep}
C {lab_pin.sym} 400 -370 0 1 {name=l6 lab=swingp}
T {cs, twice cr} 440 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -400 0 0 {name=C4 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -430 0 1 {name=l7 lab=sharen}
C {lab_pin.sym} 600 -370 0 1 {name=l8 lab=swingn}
C {sg13g2_pr/cap_cmim.sym} 800 -400 0 0 {name=C5 model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -430 0 1 {name=l9 lab=cmctl}
C {lab_pin.sym} 800 -370 0 1 {name=l10 lab=vss}
T {with cr, divides the common-mode loop gain for phase margin} 840 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M1a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l11 lab=swingp}
C {lab_pin.sym} -20 -100 0 0 {name=l12 lab=p1}
C {lab_pin.sym} 20 -70 0 1 {name=l13 lab=vcmo}
C {lab_pin.sym} 20 -100 0 1 {name=l14 lab=vss}
T {small switches, cmfb is not speed critical} 40 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 50 0 0 {name=M1b l=0.13u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 80 0 1 {name=l15 lab=vcmo}
C {lab_pin.sym} -20 50 0 0 {name=l16 lab=p1b}
C {lab_pin.sym} 20 20 0 1 {name=l17 lab=swingp}
C {lab_pin.sym} 20 50 0 1 {name=l18 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -100 0 0 {name=M2a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -130 0 1 {name=l19 lab=sharep}
C {lab_pin.sym} 230 -100 0 0 {name=l20 lab=p1}
C {lab_pin.sym} 270 -70 0 1 {name=l21 lab=cmref}
C {lab_pin.sym} 270 -100 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 50 0 0 {name=M2b l=0.13u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 80 0 1 {name=l23 lab=cmref}
C {lab_pin.sym} 230 50 0 0 {name=l24 lab=p1b}
C {lab_pin.sym} 270 20 0 1 {name=l25 lab=sharep}
C {lab_pin.sym} 270 50 0 1 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -100 0 0 {name=M3a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=l27 lab=swingn}
C {lab_pin.sym} 480 -100 0 0 {name=l28 lab=p1}
C {lab_pin.sym} 520 -70 0 1 {name=l29 lab=vcmo}
C {lab_pin.sym} 520 -100 0 1 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 50 0 0 {name=M3b l=0.13u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 80 0 1 {name=l31 lab=vcmo}
C {lab_pin.sym} 480 50 0 0 {name=l32 lab=p1b}
C {lab_pin.sym} 520 20 0 1 {name=l33 lab=swingn}
C {lab_pin.sym} 520 50 0 1 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 -100 0 0 {name=M4a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -130 0 1 {name=l35 lab=sharen}
C {lab_pin.sym} 730 -100 0 0 {name=l36 lab=p1}
C {lab_pin.sym} 770 -70 0 1 {name=l37 lab=cmref}
C {lab_pin.sym} 770 -100 0 1 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 50 0 0 {name=M4b l=0.13u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 80 0 1 {name=l39 lab=cmref}
C {lab_pin.sym} 730 50 0 0 {name=l40 lab=p1b}
C {lab_pin.sym} 770 20 0 1 {name=l41 lab=sharen}
C {lab_pin.sym} 770 50 0 1 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=M5a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l43 lab=swingp}
C {lab_pin.sym} 980 -100 0 0 {name=l44 lab=p2}
C {lab_pin.sym} 1020 -70 0 1 {name=l45 lab=outp}
C {lab_pin.sym} 1020 -100 0 1 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 50 0 0 {name=M5b l=0.13u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 80 0 1 {name=l47 lab=outp}
C {lab_pin.sym} 980 50 0 0 {name=l48 lab=p2b}
C {lab_pin.sym} 1020 20 0 1 {name=l49 lab=swingp}
C {lab_pin.sym} 1020 50 0 1 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 -100 0 0 {name=M6a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 -130 0 1 {name=l51 lab=sharep}
C {lab_pin.sym} 1230 -100 0 0 {name=l52 lab=p2}
C {lab_pin.sym} 1270 -70 0 1 {name=l53 lab=cmctl}
C {lab_pin.sym} 1270 -100 0 1 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 50 0 0 {name=M6b l=0.13u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 80 0 1 {name=l55 lab=cmctl}
C {lab_pin.sym} 1230 50 0 0 {name=l56 lab=p2b}
C {lab_pin.sym} 1270 20 0 1 {name=l57 lab=sharep}
C {lab_pin.sym} 1270 50 0 1 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=M7a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l59 lab=swingn}
C {lab_pin.sym} -20 250 0 0 {name=l60 lab=p2}
C {lab_pin.sym} 20 280 0 1 {name=l61 lab=outn}
C {lab_pin.sym} 20 250 0 1 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M7b l=0.13u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l63 lab=outn}
C {lab_pin.sym} -20 400 0 0 {name=l64 lab=p2b}
C {lab_pin.sym} 20 370 0 1 {name=l65 lab=swingn}
C {lab_pin.sym} 20 400 0 1 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 250 0 0 {name=M8a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 220 0 1 {name=l67 lab=sharen}
C {lab_pin.sym} 230 250 0 0 {name=l68 lab=p2}
C {lab_pin.sym} 270 280 0 1 {name=l69 lab=cmctl}
C {lab_pin.sym} 270 250 0 1 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 400 0 0 {name=M8b l=0.13u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 430 0 1 {name=l71 lab=cmctl}
C {lab_pin.sym} 230 400 0 0 {name=l72 lab=p2b}
C {lab_pin.sym} 270 370 0 1 {name=l73 lab=sharen}
C {lab_pin.sym} 270 400 0 1 {name=l74 lab=vdd}
T {typed out by cells/cmfb.tcl, edit that file} -600 -480 0 0 0.2 0.2 {}
