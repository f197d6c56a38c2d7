v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1900 -800 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1900 -760 0 0 {name=p2 lab=vss}
C {ipin.sym} -1900 -720 0 0 {name=p3 lab=t0}
C {ipin.sym} -1900 -680 0 0 {name=p4 lab=t1}
C {ipin.sym} -1900 -640 0 0 {name=p5 lab=t2}
C {ipin.sym} -1900 -600 0 0 {name=p6 lab=t3}
C {ipin.sym} -1900 -560 0 0 {name=p7 lab=t4}
C {ipin.sym} -1900 -520 0 0 {name=p8 lab=t5}
C {opin.sym} -1900 -480 0 0 {name=p9 lab=ia}
C {opin.sym} -1900 -440 0 0 {name=p10 lab=ib}
C {ipin.sym} -1900 -400 0 0 {name=p11 lab=vcmi}
C {iopin.sym} -1900 -360 0 0 {name=p12 lab=ibias}
C {opin.sym} -1900 -320 0 0 {name=p13 lab=icm}
C {sg13g2_pr/sg13_lv_pmos.sym} -1500 -700 0 0 {name=M1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1480 -670 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -1520 -700 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} -1480 -730 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -1480 -700 0 1 {name=l4 lab=vdd}
T {diode for the 2 uA bias sink} -1460 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 -700 0 0 {name=M2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1080 -670 0 1 {name=l5 lab=tail}
C {lab_pin.sym} -1120 -700 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} -1080 -730 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} -1080 -700 0 1 {name=l8 lab=vdd}
T {tail copies ibias 1:1} -1060 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1500 -550 0 0 {name=M3 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1480 -520 0 1 {name=l9 lab=nd}
C {lab_pin.sym} -1520 -550 0 0 {name=l10 lab=vcmi}
C {lab_pin.sym} -1480 -580 0 1 {name=l11 lab=tail}
C {lab_pin.sym} -1480 -550 0 1 {name=l12 lab=tail}
T {w/l 2, bulk on tail, for 1.08 V} -1460 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 -550 0 0 {name=M4 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1080 -520 0 1 {name=l13 lab=ampout}
C {lab_pin.sym} -1120 -550 0 0 {name=l14 lab=vr}
C {lab_pin.sym} -1080 -580 0 1 {name=l15 lab=tail}
C {lab_pin.sym} -1080 -550 0 1 {name=l16 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} -1500 -400 0 0 {name=M5 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1480 -430 0 1 {name=l17 lab=nd}
C {lab_pin.sym} -1520 -400 0 0 {name=l18 lab=nd}
C {lab_pin.sym} -1480 -370 0 1 {name=l19 lab=vss}
C {lab_pin.sym} -1480 -400 0 1 {name=l20 lab=vss}
T {long l for gain and offset} -1460 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 -400 0 0 {name=M6 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1080 -430 0 1 {name=l21 lab=ampout}
C {lab_pin.sym} -1120 -400 0 0 {name=l22 lab=nd}
C {lab_pin.sym} -1080 -370 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -1080 -400 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 -700 0 0 {name=M8 l=6u w=32u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -680 -670 0 1 {name=l25 lab=vbp}
C {lab_pin.sym} -720 -700 0 0 {name=l26 lab=vbp}
C {lab_pin.sym} -680 -730 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} -680 -700 0 1 {name=l28 lab=vdd}
T {32 unit fingers, iu = iref/32} -660 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 -550 0 0 {name=M7 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -680 -580 0 1 {name=l29 lab=vbp}
C {lab_pin.sym} -720 -550 0 0 {name=l30 lab=ampout}
C {lab_pin.sym} -680 -520 0 1 {name=l31 lab=vr}
C {lab_pin.sym} -680 -550 0 1 {name=l32 lab=vss}
T {wide for low vgs, keeps m4 saturated} -660 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1800 -60 0 0 {name=R1 model=rppd w=0.5u l=23u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} -1800 -90 0 1 {name=l33 lab=vr}
C {lab_pin.sym} -1800 -30 0 1 {name=l34 lab=vr1}
T {iref = vcmi/r near 2 uA, lsb near 0.57 mV} -1760 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1720 -60 0 0 {name=R2 model=rppd w=0.5u l=23u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} -1720 -90 0 1 {name=l35 lab=vr1}
C {lab_pin.sym} -1720 -30 0 1 {name=l36 lab=vr2}
C {sg13g2_pr/rppd.sym} -1640 -60 0 0 {name=R3 model=rppd w=0.5u l=23u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} -1640 -90 0 1 {name=l37 lab=vr2}
C {lab_pin.sym} -1640 -30 0 1 {name=l38 lab=vr3}
C {sg13g2_pr/rppd.sym} -1560 -60 0 0 {name=R4 model=rppd w=0.5u l=23u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} -1560 -90 0 1 {name=l39 lab=vr3}
C {lab_pin.sym} -1560 -30 0 1 {name=l40 lab=vr4}
C {sg13g2_pr/rppd.sym} -1480 -60 0 0 {name=R5 model=rppd w=0.5u l=23u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} -1480 -90 0 1 {name=l41 lab=vr4}
C {lab_pin.sym} -1480 -30 0 1 {name=l42 lab=vr5}
C {sg13g2_pr/rppd.sym} -1400 -60 0 0 {name=R6 model=rppd w=0.5u l=23u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} -1400 -90 0 1 {name=l43 lab=vr5}
C {lab_pin.sym} -1400 -30 0 1 {name=l44 lab=vr6}
C {sg13g2_pr/rppd.sym} -1320 -60 0 0 {name=R7 model=rppd w=0.5u l=23u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} -1320 -90 0 1 {name=l45 lab=vr6}
C {lab_pin.sym} -1320 -30 0 1 {name=l46 lab=vr7}
C {sg13g2_pr/rppd.sym} -1240 -60 0 0 {name=R8 model=rppd w=0.5u l=23u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} -1240 -90 0 1 {name=l47 lab=vr7}
C {lab_pin.sym} -1240 -30 0 1 {name=l48 lab=vr8}
C {sg13g2_pr/rppd.sym} -1160 -60 0 0 {name=R9 model=rppd w=0.5u l=23u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} -1160 -90 0 1 {name=l49 lab=vr8}
C {lab_pin.sym} -1160 -30 0 1 {name=l50 lab=vr9}
C {sg13g2_pr/rppd.sym} -1080 -60 0 0 {name=R10 model=rppd w=0.5u l=23u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} -1080 -90 0 1 {name=l51 lab=vr9}
C {lab_pin.sym} -1080 -30 0 1 {name=l52 lab=vr10}
C {sg13g2_pr/rppd.sym} -1000 -60 0 0 {name=R11 model=rppd w=0.5u l=23u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} -1000 -90 0 1 {name=l53 lab=vr10}
C {lab_pin.sym} -1000 -30 0 1 {name=l54 lab=vr11}
C {sg13g2_pr/rppd.sym} -920 -60 0 0 {name=R12 model=rppd w=0.5u l=23u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} -920 -90 0 1 {name=l55 lab=vr11}
C {lab_pin.sym} -920 -30 0 1 {name=l56 lab=vr12}
C {sg13g2_pr/rppd.sym} -840 -60 0 0 {name=R13 model=rppd w=0.5u l=23u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} -840 -90 0 1 {name=l57 lab=vr12}
C {lab_pin.sym} -840 -30 0 1 {name=l58 lab=vss}
T {total length sets iu} -1760 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 -400 0 0 {name=C1 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} -300 -430 0 1 {name=l59 lab=ampout}
C {lab_pin.sym} -300 -370 0 1 {name=l60 lab=vss}
T {0.5 pF dominant pole} -260 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -700 0 0 {name=M9 l=6u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -670 0 1 {name=l61 lab=com0}
C {lab_pin.sym} 80 -700 0 0 {name=l62 lab=vbp}
C {lab_pin.sym} 120 -730 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 120 -700 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -550 0 0 {name=M10 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -520 0 1 {name=l65 lab=ia}
C {lab_pin.sym} 80 -550 0 0 {name=l66 lab=tb0}
C {lab_pin.sym} 120 -580 0 1 {name=l67 lab=com0}
C {lab_pin.sym} 120 -550 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -550 0 0 {name=M11 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -520 0 1 {name=l69 lab=ib}
C {lab_pin.sym} 200 -550 0 0 {name=l70 lab=td0}
C {lab_pin.sym} 240 -580 0 1 {name=l71 lab=com0}
C {lab_pin.sym} 240 -550 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -350 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -320 0 1 {name=l73 lab=tb0}
C {lab_pin.sym} 80 -350 0 0 {name=l74 lab=t0}
C {lab_pin.sym} 120 -380 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 120 -350 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -250 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -280 0 1 {name=l77 lab=tb0}
C {lab_pin.sym} 80 -250 0 0 {name=l78 lab=t0}
C {lab_pin.sym} 120 -220 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 120 -250 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -350 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -320 0 1 {name=l81 lab=td0}
C {lab_pin.sym} 200 -350 0 0 {name=l82 lab=tb0}
C {lab_pin.sym} 240 -380 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 240 -350 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -250 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -280 0 1 {name=l85 lab=td0}
C {lab_pin.sym} 200 -250 0 0 {name=l86 lab=tb0}
C {lab_pin.sym} 240 -220 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 240 -250 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -700 0 0 {name=M16 l=6u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -670 0 1 {name=l89 lab=com1}
C {lab_pin.sym} 380 -700 0 0 {name=l90 lab=vbp}
C {lab_pin.sym} 420 -730 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 420 -700 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -550 0 0 {name=M17 l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -520 0 1 {name=l93 lab=ia}
C {lab_pin.sym} 380 -550 0 0 {name=l94 lab=tb1}
C {lab_pin.sym} 420 -580 0 1 {name=l95 lab=com1}
C {lab_pin.sym} 420 -550 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -550 0 0 {name=M18 l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -520 0 1 {name=l97 lab=ib}
C {lab_pin.sym} 500 -550 0 0 {name=l98 lab=td1}
C {lab_pin.sym} 540 -580 0 1 {name=l99 lab=com1}
C {lab_pin.sym} 540 -550 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -350 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -320 0 1 {name=l101 lab=tb1}
C {lab_pin.sym} 380 -350 0 0 {name=l102 lab=t1}
C {lab_pin.sym} 420 -380 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 420 -350 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -250 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -280 0 1 {name=l105 lab=tb1}
C {lab_pin.sym} 380 -250 0 0 {name=l106 lab=t1}
C {lab_pin.sym} 420 -220 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 420 -250 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -350 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -320 0 1 {name=l109 lab=td1}
C {lab_pin.sym} 500 -350 0 0 {name=l110 lab=tb1}
C {lab_pin.sym} 540 -380 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 540 -350 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -250 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -280 0 1 {name=l113 lab=td1}
C {lab_pin.sym} 500 -250 0 0 {name=l114 lab=tb1}
C {lab_pin.sym} 540 -220 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 540 -250 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -700 0 0 {name=M23 l=6u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -670 0 1 {name=l117 lab=com2}
C {lab_pin.sym} 680 -700 0 0 {name=l118 lab=vbp}
C {lab_pin.sym} 720 -730 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 720 -700 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -550 0 0 {name=M24 l=0.5u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -520 0 1 {name=l121 lab=ia}
C {lab_pin.sym} 680 -550 0 0 {name=l122 lab=tb2}
C {lab_pin.sym} 720 -580 0 1 {name=l123 lab=com2}
C {lab_pin.sym} 720 -550 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -550 0 0 {name=M25 l=0.5u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -520 0 1 {name=l125 lab=ib}
C {lab_pin.sym} 800 -550 0 0 {name=l126 lab=td2}
C {lab_pin.sym} 840 -580 0 1 {name=l127 lab=com2}
C {lab_pin.sym} 840 -550 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -350 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -320 0 1 {name=l129 lab=tb2}
C {lab_pin.sym} 680 -350 0 0 {name=l130 lab=t2}
C {lab_pin.sym} 720 -380 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 720 -350 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -250 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -280 0 1 {name=l133 lab=tb2}
C {lab_pin.sym} 680 -250 0 0 {name=l134 lab=t2}
C {lab_pin.sym} 720 -220 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 720 -250 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -350 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -320 0 1 {name=l137 lab=td2}
C {lab_pin.sym} 800 -350 0 0 {name=l138 lab=tb2}
C {lab_pin.sym} 840 -380 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 840 -350 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -250 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 -280 0 1 {name=l141 lab=td2}
C {lab_pin.sym} 800 -250 0 0 {name=l142 lab=tb2}
C {lab_pin.sym} 840 -220 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 840 -250 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -700 0 0 {name=M30 l=6u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -670 0 1 {name=l145 lab=com3}
C {lab_pin.sym} 980 -700 0 0 {name=l146 lab=vbp}
C {lab_pin.sym} 1020 -730 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 1020 -700 0 1 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -550 0 0 {name=M31 l=0.5u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -520 0 1 {name=l149 lab=ia}
C {lab_pin.sym} 980 -550 0 0 {name=l150 lab=tb3}
C {lab_pin.sym} 1020 -580 0 1 {name=l151 lab=com3}
C {lab_pin.sym} 1020 -550 0 1 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -550 0 0 {name=M32 l=0.5u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 -520 0 1 {name=l153 lab=ib}
C {lab_pin.sym} 1100 -550 0 0 {name=l154 lab=td3}
C {lab_pin.sym} 1140 -580 0 1 {name=l155 lab=com3}
C {lab_pin.sym} 1140 -550 0 1 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -350 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -320 0 1 {name=l157 lab=tb3}
C {lab_pin.sym} 980 -350 0 0 {name=l158 lab=t3}
C {lab_pin.sym} 1020 -380 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 1020 -350 0 1 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -250 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -280 0 1 {name=l161 lab=tb3}
C {lab_pin.sym} 980 -250 0 0 {name=l162 lab=t3}
C {lab_pin.sym} 1020 -220 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 1020 -250 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -350 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 -320 0 1 {name=l165 lab=td3}
C {lab_pin.sym} 1100 -350 0 0 {name=l166 lab=tb3}
C {lab_pin.sym} 1140 -380 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 1140 -350 0 1 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -250 0 0 {name=M36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -280 0 1 {name=l169 lab=td3}
C {lab_pin.sym} 1100 -250 0 0 {name=l170 lab=tb3}
C {lab_pin.sym} 1140 -220 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 1140 -250 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -700 0 0 {name=M37 l=6u w=16u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -670 0 1 {name=l173 lab=com4}
C {lab_pin.sym} 1280 -700 0 0 {name=l174 lab=vbp}
C {lab_pin.sym} 1320 -730 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 1320 -700 0 1 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -550 0 0 {name=M38 l=0.5u w=16u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -520 0 1 {name=l177 lab=ia}
C {lab_pin.sym} 1280 -550 0 0 {name=l178 lab=tb4}
C {lab_pin.sym} 1320 -580 0 1 {name=l179 lab=com4}
C {lab_pin.sym} 1320 -550 0 1 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -550 0 0 {name=M39 l=0.5u w=16u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 -520 0 1 {name=l181 lab=ib}
C {lab_pin.sym} 1400 -550 0 0 {name=l182 lab=td4}
C {lab_pin.sym} 1440 -580 0 1 {name=l183 lab=com4}
C {lab_pin.sym} 1440 -550 0 1 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -350 0 0 {name=M40 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -320 0 1 {name=l185 lab=tb4}
C {lab_pin.sym} 1280 -350 0 0 {name=l186 lab=t4}
C {lab_pin.sym} 1320 -380 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 1320 -350 0 1 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -250 0 0 {name=M41 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -280 0 1 {name=l189 lab=tb4}
C {lab_pin.sym} 1280 -250 0 0 {name=l190 lab=t4}
C {lab_pin.sym} 1320 -220 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 1320 -250 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -350 0 0 {name=M42 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 -320 0 1 {name=l193 lab=td4}
C {lab_pin.sym} 1400 -350 0 0 {name=l194 lab=tb4}
C {lab_pin.sym} 1440 -380 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 1440 -350 0 1 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 -250 0 0 {name=M43 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 -280 0 1 {name=l197 lab=td4}
C {lab_pin.sym} 1400 -250 0 0 {name=l198 lab=tb4}
C {lab_pin.sym} 1440 -220 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 1440 -250 0 1 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -700 0 0 {name=M44 l=6u w=32u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -670 0 1 {name=l201 lab=com5}
C {lab_pin.sym} 1580 -700 0 0 {name=l202 lab=vbp}
C {lab_pin.sym} 1620 -730 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 1620 -700 0 1 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -550 0 0 {name=M45 l=0.5u w=32u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -520 0 1 {name=l205 lab=ia}
C {lab_pin.sym} 1580 -550 0 0 {name=l206 lab=tb5}
C {lab_pin.sym} 1620 -580 0 1 {name=l207 lab=com5}
C {lab_pin.sym} 1620 -550 0 1 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 -550 0 0 {name=M46 l=0.5u w=32u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1740 -520 0 1 {name=l209 lab=ib}
C {lab_pin.sym} 1700 -550 0 0 {name=l210 lab=td5}
C {lab_pin.sym} 1740 -580 0 1 {name=l211 lab=com5}
C {lab_pin.sym} 1740 -550 0 1 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -350 0 0 {name=M47 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -320 0 1 {name=l213 lab=tb5}
C {lab_pin.sym} 1580 -350 0 0 {name=l214 lab=t5}
C {lab_pin.sym} 1620 -380 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 1620 -350 0 1 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -250 0 0 {name=M48 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -280 0 1 {name=l217 lab=tb5}
C {lab_pin.sym} 1580 -250 0 0 {name=l218 lab=t5}
C {lab_pin.sym} 1620 -220 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 1620 -250 0 1 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 -350 0 0 {name=M49 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1740 -320 0 1 {name=l221 lab=td5}
C {lab_pin.sym} 1700 -350 0 0 {name=l222 lab=tb5}
C {lab_pin.sym} 1740 -380 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 1740 -350 0 1 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 -250 0 0 {name=M50 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 -280 0 1 {name=l225 lab=td5}
C {lab_pin.sym} 1700 -250 0 0 {name=l226 lab=tb5}
C {lab_pin.sym} 1740 -220 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 1740 -250 0 1 {name=l228 lab=vss}
T {unit 1u/6u a finger, long l for matching} 140 -760 0 0 0.2 0.2 {}
T {one finger a unit, same com voltage in every bit} 140 -610 0 0 0.2 0.2 {}
T {minimum inverters} 140 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -700 0 0 {name=M51 l=6u w=63u ng=63 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -670 0 1 {name=l229 lab=comcm}
C {lab_pin.sym} 1880 -700 0 0 {name=l230 lab=vbp}
C {lab_pin.sym} 1920 -730 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 1920 -700 0 1 {name=l232 lab=vdd}
T {ota1 sinks this back out of x1p and x1n} 1940 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -550 0 0 {name=M52 l=0.5u w=63u ng=63 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -520 0 1 {name=l233 lab=icm}
C {lab_pin.sym} 1880 -550 0 0 {name=l234 lab=vss}
C {lab_pin.sym} 1920 -580 0 1 {name=l235 lab=comcm}
C {lab_pin.sym} 1920 -550 0 1 {name=l236 lab=vdd}
T {always on, so comcm sits where com0 to com5 do} 1940 -610 0 0 0.2 0.2 {}
T {typed out by cells/trim_dac.tcl, edit that file} -1900 -880 0 0 0.2 0.2 {}
