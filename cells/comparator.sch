v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=inn}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=clk}
C {opin.sym} -400 -400 0 0 {name=p6 lab=q}
C {opin.sym} -400 -360 0 0 {name=p7 lab=qb}
T {strongarm latch} -40 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l1 lab=tail}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 230 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=vss}
T {tail sized for 1 ns strobe at ss} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 60 0 0 {name=M2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 30 0 1 {name=l5 lab=dp}
C {lab_pin.sym} -220 60 0 0 {name=l6 lab=inp}
C {lab_pin.sym} -180 90 0 1 {name=l7 lab=tail}
C {lab_pin.sym} -180 60 0 1 {name=l8 lab=vss}
T {2 um2, offset sigma near 5 mV} -160 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=M3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l9 lab=dn}
C {lab_pin.sym} 180 60 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 220 90 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 220 60 0 1 {name=l12 lab=vss}
T {matches the inp device} 240 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -80 0 0 {name=M4 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -110 0 1 {name=l13 lab=op}
C {lab_pin.sym} -220 -80 0 0 {name=l14 lab=on}
C {lab_pin.sym} -180 -50 0 1 {name=l15 lab=dp}
C {lab_pin.sym} -180 -80 0 1 {name=l16 lab=vss}
T {latch nmos, twice minimum l for matching} -160 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -80 0 0 {name=M5 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -110 0 1 {name=l17 lab=on}
C {lab_pin.sym} 180 -80 0 0 {name=l18 lab=op}
C {lab_pin.sym} 220 -50 0 1 {name=l19 lab=dn}
C {lab_pin.sym} 220 -80 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -220 0 0 {name=M6 l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -190 0 1 {name=l21 lab=op}
C {lab_pin.sym} -220 -220 0 0 {name=l22 lab=on}
C {lab_pin.sym} -180 -250 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} -180 -220 0 1 {name=l24 lab=vdd}
T {latch pmos} -160 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -220 0 0 {name=M7 l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -190 0 1 {name=l25 lab=on}
C {lab_pin.sym} 180 -220 0 0 {name=l26 lab=op}
C {lab_pin.sym} 220 -250 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 220 -220 0 1 {name=l28 lab=vdd}
T {latch pmos} 240 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 -220 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -400 -190 0 1 {name=l29 lab=op}
C {lab_pin.sym} -440 -220 0 0 {name=l30 lab=clk}
C {lab_pin.sym} -400 -250 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} -400 -220 0 1 {name=l32 lab=vdd}
T {reset only, small for low load} -380 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -220 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -190 0 1 {name=l33 lab=on}
C {lab_pin.sym} 400 -220 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 440 -250 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 440 -220 0 1 {name=l36 lab=vdd}
T {reset only} 460 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 -40 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -400 -10 0 1 {name=l37 lab=dp}
C {lab_pin.sym} -440 -40 0 0 {name=l38 lab=clk}
C {lab_pin.sym} -400 -70 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} -400 -40 0 1 {name=l40 lab=vdd}
T {clears dp, no memory} -380 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -40 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -10 0 1 {name=l41 lab=dn}
C {lab_pin.sym} 400 -40 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 440 -70 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 440 -40 0 1 {name=l44 lab=vdd}
T {clears dn, no memory} 460 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -250 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -220 0 1 {name=l45 lab=opb}
C {lab_pin.sym} 680 -250 0 0 {name=l46 lab=op}
C {lab_pin.sym} 720 -280 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 720 -250 0 1 {name=l48 lab=vdd}
T {same load on both sides} 740 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -150 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -180 0 1 {name=l49 lab=opb}
C {lab_pin.sym} 680 -150 0 0 {name=l50 lab=op}
C {lab_pin.sym} 720 -120 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 720 -150 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 150 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 180 0 1 {name=l53 lab=onb}
C {lab_pin.sym} 680 150 0 0 {name=l54 lab=on}
C {lab_pin.sym} 720 120 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 720 150 0 1 {name=l56 lab=vdd}
T {same load on both sides} 740 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 250 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 220 0 1 {name=l57 lab=onb}
C {lab_pin.sym} 680 250 0 0 {name=l58 lab=on}
C {lab_pin.sym} 720 280 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 720 250 0 1 {name=l60 lab=vss}
T {sr latch} 950 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -340 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -310 0 1 {name=l61 lab=sq}
C {lab_pin.sym} 980 -340 0 0 {name=l62 lab=onb}
C {lab_pin.sym} 1020 -370 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1020 -340 0 1 {name=l64 lab=vdd}
T {drives the bit input and pin} 1040 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -240 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -210 0 1 {name=l65 lab=q}
C {lab_pin.sym} 980 -240 0 0 {name=l66 lab=qb}
C {lab_pin.sym} 1020 -270 0 1 {name=l67 lab=sq}
C {lab_pin.sym} 1020 -240 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -140 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -170 0 1 {name=l69 lab=q}
C {lab_pin.sym} 980 -140 0 0 {name=l70 lab=onb}
C {lab_pin.sym} 1020 -110 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1020 -140 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -140 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -170 0 1 {name=l73 lab=q}
C {lab_pin.sym} 1100 -140 0 0 {name=l74 lab=qb}
C {lab_pin.sym} 1140 -110 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1140 -140 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 160 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 190 0 1 {name=l77 lab=sqb}
C {lab_pin.sym} 980 160 0 0 {name=l78 lab=opb}
C {lab_pin.sym} 1020 130 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1020 160 0 1 {name=l80 lab=vdd}
T {mirror of the q gate} 1040 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 260 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 290 0 1 {name=l81 lab=qb}
C {lab_pin.sym} 980 260 0 0 {name=l82 lab=q}
C {lab_pin.sym} 1020 230 0 1 {name=l83 lab=sqb}
C {lab_pin.sym} 1020 260 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 360 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 330 0 1 {name=l85 lab=qb}
C {lab_pin.sym} 980 360 0 0 {name=l86 lab=opb}
C {lab_pin.sym} 1020 390 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1020 360 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 360 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 330 0 1 {name=l89 lab=qb}
C {lab_pin.sym} 1100 360 0 0 {name=l90 lab=q}
C {lab_pin.sym} 1140 390 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1140 360 0 1 {name=l92 lab=vss}
C {capa.sym} -1600 -600 0 0 {name=cw1 value=2f}
C {lab_pin.sym} -1600 -630 0 1 {name=l93 lab=dn}
C {lab_pin.sym} -1600 -570 0 1 {name=l94 lab=vss}
C {capa.sym} -1480 -600 0 0 {name=cw2 value=2f}
C {lab_pin.sym} -1480 -630 0 1 {name=l95 lab=dp}
C {lab_pin.sym} -1480 -570 0 1 {name=l96 lab=vss}
C {capa.sym} -1360 -600 0 0 {name=cw3 value=3f}
C {lab_pin.sym} -1360 -630 0 1 {name=l97 lab=on}
C {lab_pin.sym} -1360 -570 0 1 {name=l98 lab=vss}
C {capa.sym} -1240 -600 0 0 {name=cw4 value=2f}
C {lab_pin.sym} -1240 -630 0 1 {name=l99 lab=onb}
C {lab_pin.sym} -1240 -570 0 1 {name=l100 lab=vss}
C {capa.sym} -1120 -600 0 0 {name=cw5 value=3f}
C {lab_pin.sym} -1120 -630 0 1 {name=l101 lab=op}
C {lab_pin.sym} -1120 -570 0 1 {name=l102 lab=vss}
C {capa.sym} -1000 -600 0 0 {name=cw6 value=2f}
C {lab_pin.sym} -1000 -630 0 1 {name=l103 lab=opb}
C {lab_pin.sym} -1000 -570 0 1 {name=l104 lab=vss}
C {capa.sym} -880 -600 0 0 {name=cw7 value=2f}
C {lab_pin.sym} -880 -630 0 1 {name=l105 lab=sq}
C {lab_pin.sym} -880 -570 0 1 {name=l106 lab=vss}
C {capa.sym} -760 -600 0 0 {name=cw8 value=2f}
C {lab_pin.sym} -760 -630 0 1 {name=l107 lab=sqb}
C {lab_pin.sym} -760 -570 0 1 {name=l108 lab=vss}
C {capa.sym} -640 -600 0 0 {name=cw9 value=2f}
C {lab_pin.sym} -640 -630 0 1 {name=l109 lab=tail}
C {lab_pin.sym} -640 -570 0 1 {name=l110 lab=vss}
T {typed out by cells/comparator.tcl, edit that file} -400 -680 0 0 0.2 0.2 {}
