v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=rst}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=cal}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=bit}
C {opin.sym} -400 -360 0 0 {name=p7 lab=p1}
C {opin.sym} -400 -320 0 0 {name=p8 lab=p1b}
C {opin.sym} -400 -280 0 0 {name=p9 lab=p1d}
C {opin.sym} -400 -240 0 0 {name=p10 lab=p1db}
C {opin.sym} -400 -200 0 0 {name=p11 lab=p2}
C {opin.sym} -400 -160 0 0 {name=p12 lab=p2b}
C {opin.sym} -400 -120 0 0 {name=p13 lab=p2d}
C {opin.sym} -400 -80 0 0 {name=p14 lab=p2db}
C {opin.sym} -400 -40 0 0 {name=p15 lab=fh}
C {opin.sym} -400 0 0 0 {name=p16 lab=fhb}
C {opin.sym} -400 40 0 0 {name=p17 lab=fl}
C {opin.sym} -400 80 0 0 {name=p18 lab=flb}
C {opin.sym} -400 120 0 0 {name=p19 lab=si}
C {opin.sym} -400 160 0 0 {name=p20 lab=sib}
C {opin.sym} -400 200 0 0 {name=p21 lab=sc}
C {opin.sym} -400 240 0 0 {name=p22 lab=scb}
C {opin.sym} -400 280 0 0 {name=p23 lab=rs}
C {opin.sym} -400 320 0 0 {name=p24 lab=rsb}
T {input buffers} 0 -2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1850 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -1820 0 1 {name=l1 lab=ck_n}
C {lab_pin.sym} -20 -1850 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 -1880 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -1850 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1750 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -1780 0 1 {name=l5 lab=ck_n}
C {lab_pin.sym} -20 -1750 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 20 -1720 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -1750 0 1 {name=l8 lab=vss}
T {small input load} 60 -1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -1850 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -1820 0 1 {name=l9 lab=ck_p}
C {lab_pin.sym} 230 -1850 0 0 {name=l10 lab=ck_n}
C {lab_pin.sym} 270 -1880 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 270 -1850 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -1750 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -1780 0 1 {name=l13 lab=ck_p}
C {lab_pin.sym} 230 -1750 0 0 {name=l14 lab=ck_n}
C {lab_pin.sym} 270 -1720 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 270 -1750 0 1 {name=l16 lab=vss}
T {fans out to a few gates} 310 -1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -1850 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -1820 0 1 {name=l17 lab=cal_n}
C {lab_pin.sym} 480 -1850 0 0 {name=l18 lab=cal}
C {lab_pin.sym} 520 -1880 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 520 -1850 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -1750 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -1780 0 1 {name=l21 lab=cal_n}
C {lab_pin.sym} 480 -1750 0 0 {name=l22 lab=cal}
C {lab_pin.sym} 520 -1720 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 520 -1750 0 1 {name=l24 lab=vss}
T {small input load} 560 -1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -1850 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -1820 0 1 {name=l25 lab=cal_p}
C {lab_pin.sym} 730 -1850 0 0 {name=l26 lab=cal_n}
C {lab_pin.sym} 770 -1880 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 770 -1850 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 -1750 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -1780 0 1 {name=l29 lab=cal_p}
C {lab_pin.sym} 730 -1750 0 0 {name=l30 lab=cal_n}
C {lab_pin.sym} 770 -1720 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 770 -1750 0 1 {name=l32 lab=vss}
T {fans out to a few gates} 810 -1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -1850 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -1820 0 1 {name=l33 lab=bit_n}
C {lab_pin.sym} 980 -1850 0 0 {name=l34 lab=bit}
C {lab_pin.sym} 1020 -1880 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1020 -1850 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -1750 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -1780 0 1 {name=l37 lab=bit_n}
C {lab_pin.sym} 980 -1750 0 0 {name=l38 lab=bit}
C {lab_pin.sym} 1020 -1720 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1020 -1750 0 1 {name=l40 lab=vss}
T {small input load} 1060 -1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -1850 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 -1820 0 1 {name=l41 lab=bit_p}
C {lab_pin.sym} 1230 -1850 0 0 {name=l42 lab=bit_n}
C {lab_pin.sym} 1270 -1880 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1270 -1850 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 -1750 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 -1780 0 1 {name=l45 lab=bit_p}
C {lab_pin.sym} 1230 -1750 0 0 {name=l46 lab=bit_n}
C {lab_pin.sym} 1270 -1720 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1270 -1750 0 1 {name=l48 lab=vss}
T {fans out to a few gates} 1310 -1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -1850 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -1820 0 1 {name=l49 lab=rst_n}
C {lab_pin.sym} 1480 -1850 0 0 {name=l50 lab=rst}
C {lab_pin.sym} 1520 -1880 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1520 -1850 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -1750 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -1780 0 1 {name=l53 lab=rst_n}
C {lab_pin.sym} 1480 -1750 0 0 {name=l54 lab=rst}
C {lab_pin.sym} 1520 -1720 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1520 -1750 0 1 {name=l56 lab=vss}
T {small input load} 1560 -1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 -1850 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 -1820 0 1 {name=l57 lab=rst_p}
C {lab_pin.sym} 1730 -1850 0 0 {name=l58 lab=rst_n}
C {lab_pin.sym} 1770 -1880 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1770 -1850 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 -1750 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 -1780 0 1 {name=l61 lab=rst_p}
C {lab_pin.sym} 1730 -1750 0 0 {name=l62 lab=rst_n}
C {lab_pin.sym} 1770 -1720 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1770 -1750 0 1 {name=l64 lab=vss}
T {fans out to a few gates} 1810 -1810 0 0 0.2 0.2 {}
T {phase 1} 0 -1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1340 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -1310 0 1 {name=l65 lab=nor1_mid}
C {lab_pin.sym} -20 -1340 0 0 {name=l66 lab=ck_n}
C {lab_pin.sym} 20 -1370 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 20 -1340 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1240 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -1210 0 1 {name=l69 lab=a1}
C {lab_pin.sym} -20 -1240 0 0 {name=l70 lab=f2}
C {lab_pin.sym} 20 -1270 0 1 {name=l71 lab=nor1_mid}
C {lab_pin.sym} 20 -1240 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1140 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -1170 0 1 {name=l73 lab=a1}
C {lab_pin.sym} -20 -1140 0 0 {name=l74 lab=ck_n}
C {lab_pin.sym} 20 -1110 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 20 -1140 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -1140 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 -1170 0 1 {name=l77 lab=a1}
C {lab_pin.sym} 100 -1140 0 0 {name=l78 lab=f2}
C {lab_pin.sym} 140 -1110 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 140 -1140 0 1 {name=l80 lab=vss}
T {waits for the other phase} 60 -1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -1250 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -1220 0 1 {name=l81 lab=a1b}
C {lab_pin.sym} 280 -1250 0 0 {name=l82 lab=a1}
C {lab_pin.sym} 320 -1280 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 320 -1250 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -1150 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -1180 0 1 {name=l85 lab=a1b}
C {lab_pin.sym} 280 -1150 0 0 {name=l86 lab=a1}
C {lab_pin.sym} 320 -1120 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 320 -1150 0 1 {name=l88 lab=vss}
T {predriver of one output} 360 -1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -1250 0 0 {name=M23 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 570 -1220 0 1 {name=l89 lab=p1}
C {lab_pin.sym} 530 -1250 0 0 {name=l90 lab=a1b}
C {lab_pin.sym} 570 -1280 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 570 -1250 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 -1150 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 -1180 0 1 {name=l93 lab=p1}
C {lab_pin.sym} 530 -1150 0 0 {name=l94 lab=a1b}
C {lab_pin.sym} 570 -1120 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 570 -1150 0 1 {name=l96 lab=vss}
T {drives 300 fF of switch gates} 610 -1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -1250 0 0 {name=M25 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -1220 0 1 {name=l97 lab=p1b}
C {lab_pin.sym} 780 -1250 0 0 {name=l98 lab=a1}
C {lab_pin.sym} 820 -1280 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 820 -1250 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -1150 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -1180 0 1 {name=l101 lab=p1b}
C {lab_pin.sym} 780 -1150 0 0 {name=l102 lab=a1}
C {lab_pin.sym} 820 -1120 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 820 -1150 0 1 {name=l104 lab=vss}
T {drives 300 fF of switch gates} 860 -1210 0 0 0.2 0.2 {}
T {bottom-plate delay 1} 0 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -650 0 0 {name=M27 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -620 0 1 {name=l105 lab=s1}
C {lab_pin.sym} -20 -650 0 0 {name=l106 lab=a1}
C {lab_pin.sym} 20 -680 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 20 -650 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -550 0 0 {name=M28 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -580 0 1 {name=l109 lab=s1}
C {lab_pin.sym} -20 -550 0 0 {name=l110 lab=a1}
C {lab_pin.sym} 20 -520 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 20 -550 0 1 {name=l112 lab=vss}
T {long l sets the delay} 60 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 130 -400 0 0 {name=C1 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 130 -430 0 1 {name=l113 lab=s1}
C {lab_pin.sym} 130 -370 0 1 {name=l114 lab=vss}
T {sets the p1 to p1d delay} 170 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -650 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -620 0 1 {name=l115 lab=d1}
C {lab_pin.sym} 230 -650 0 0 {name=l116 lab=s1}
C {lab_pin.sym} 270 -680 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 270 -650 0 1 {name=l118 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -550 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -580 0 1 {name=l119 lab=d1}
C {lab_pin.sym} 230 -550 0 0 {name=l120 lab=s1}
C {lab_pin.sym} 270 -520 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 270 -550 0 1 {name=l122 lab=vss}
T {restores the edge} 310 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -650 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -620 0 1 {name=l123 lab=d1b}
C {lab_pin.sym} 480 -650 0 0 {name=l124 lab=d1}
C {lab_pin.sym} 520 -680 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 520 -650 0 1 {name=l126 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -550 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -580 0 1 {name=l127 lab=d1b}
C {lab_pin.sym} 480 -550 0 0 {name=l128 lab=d1}
C {lab_pin.sym} 520 -520 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 520 -550 0 1 {name=l130 lab=vss}
T {drives a buffer pair and gates} 560 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -650 0 0 {name=M33 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -620 0 1 {name=l131 lab=p1d}
C {lab_pin.sym} 780 -650 0 0 {name=l132 lab=d1b}
C {lab_pin.sym} 820 -680 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 820 -650 0 1 {name=l134 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -550 0 0 {name=M34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -580 0 1 {name=l135 lab=p1d}
C {lab_pin.sym} 780 -550 0 0 {name=l136 lab=d1b}
C {lab_pin.sym} 820 -520 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 820 -550 0 1 {name=l138 lab=vss}
T {drives 300 fF of switch gates} 860 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 -650 0 0 {name=M35 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 -620 0 1 {name=l139 lab=p1db}
C {lab_pin.sym} 1030 -650 0 0 {name=l140 lab=d1}
C {lab_pin.sym} 1070 -680 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 1070 -650 0 1 {name=l142 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 -550 0 0 {name=M36 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 -580 0 1 {name=l143 lab=p1db}
C {lab_pin.sym} 1030 -550 0 0 {name=l144 lab=d1}
C {lab_pin.sym} 1070 -520 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 1070 -550 0 1 {name=l146 lab=vss}
T {drives 300 fF of switch gates} 1110 -610 0 0 0.2 0.2 {}
T {non-overlap delay 1} 0 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -50 0 0 {name=M37 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -20 0 1 {name=l147 lab=g1}
C {lab_pin.sym} -20 -50 0 0 {name=l148 lab=d1}
C {lab_pin.sym} 20 -80 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 20 -50 0 1 {name=l150 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=M38 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 20 0 1 {name=l151 lab=g1}
C {lab_pin.sym} -20 50 0 0 {name=l152 lab=d1}
C {lab_pin.sym} 20 80 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 20 50 0 1 {name=l154 lab=vss}
T {long l sets the delay} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 130 200 0 0 {name=C2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 130 170 0 1 {name=l155 lab=g1}
C {lab_pin.sym} 130 230 0 1 {name=l156 lab=vss}
T {keeps gated outputs clear of the other phase} 170 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -50 0 0 {name=M39 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -20 0 1 {name=l157 lab=f1}
C {lab_pin.sym} 230 -50 0 0 {name=l158 lab=g1}
C {lab_pin.sym} 270 -80 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 270 -50 0 1 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 50 0 0 {name=M40 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 20 0 1 {name=l161 lab=f1}
C {lab_pin.sym} 230 50 0 0 {name=l162 lab=g1}
C {lab_pin.sym} 270 80 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 270 50 0 1 {name=l164 lab=vss}
T {restores the edge} 310 -10 0 0 0.2 0.2 {}
T {phase 2} 3000 -1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -1340 0 0 {name=M41 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -1310 0 1 {name=l165 lab=nor2_mid}
C {lab_pin.sym} 2980 -1340 0 0 {name=l166 lab=ck_p}
C {lab_pin.sym} 3020 -1370 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 3020 -1340 0 1 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -1240 0 0 {name=M42 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -1210 0 1 {name=l169 lab=a2}
C {lab_pin.sym} 2980 -1240 0 0 {name=l170 lab=f1}
C {lab_pin.sym} 3020 -1270 0 1 {name=l171 lab=nor2_mid}
C {lab_pin.sym} 3020 -1240 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -1140 0 0 {name=M43 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -1170 0 1 {name=l173 lab=a2}
C {lab_pin.sym} 2980 -1140 0 0 {name=l174 lab=ck_p}
C {lab_pin.sym} 3020 -1110 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 3020 -1140 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 -1140 0 0 {name=M44 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 -1170 0 1 {name=l177 lab=a2}
C {lab_pin.sym} 3100 -1140 0 0 {name=l178 lab=f1}
C {lab_pin.sym} 3140 -1110 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 3140 -1140 0 1 {name=l180 lab=vss}
T {waits for the other phase} 3060 -1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -1250 0 0 {name=M45 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 -1220 0 1 {name=l181 lab=a2b}
C {lab_pin.sym} 3280 -1250 0 0 {name=l182 lab=a2}
C {lab_pin.sym} 3320 -1280 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 3320 -1250 0 1 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -1150 0 0 {name=M46 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 -1180 0 1 {name=l185 lab=a2b}
C {lab_pin.sym} 3280 -1150 0 0 {name=l186 lab=a2}
C {lab_pin.sym} 3320 -1120 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 3320 -1150 0 1 {name=l188 lab=vss}
T {predriver of one output} 3360 -1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3550 -1250 0 0 {name=M47 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3570 -1220 0 1 {name=l189 lab=p2}
C {lab_pin.sym} 3530 -1250 0 0 {name=l190 lab=a2b}
C {lab_pin.sym} 3570 -1280 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 3570 -1250 0 1 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3550 -1150 0 0 {name=M48 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3570 -1180 0 1 {name=l193 lab=p2}
C {lab_pin.sym} 3530 -1150 0 0 {name=l194 lab=a2b}
C {lab_pin.sym} 3570 -1120 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 3570 -1150 0 1 {name=l196 lab=vss}
T {drives 300 fF of switch gates} 3610 -1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 -1250 0 0 {name=M49 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 -1220 0 1 {name=l197 lab=p2b}
C {lab_pin.sym} 3780 -1250 0 0 {name=l198 lab=a2}
C {lab_pin.sym} 3820 -1280 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 3820 -1250 0 1 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 -1150 0 0 {name=M50 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 -1180 0 1 {name=l201 lab=p2b}
C {lab_pin.sym} 3780 -1150 0 0 {name=l202 lab=a2}
C {lab_pin.sym} 3820 -1120 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 3820 -1150 0 1 {name=l204 lab=vss}
T {drives 300 fF of switch gates} 3860 -1210 0 0 0.2 0.2 {}
T {bottom-plate delay 2} 3000 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -650 0 0 {name=M51 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -620 0 1 {name=l205 lab=s2}
C {lab_pin.sym} 2980 -650 0 0 {name=l206 lab=a2}
C {lab_pin.sym} 3020 -680 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 3020 -650 0 1 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -550 0 0 {name=M52 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -580 0 1 {name=l209 lab=s2}
C {lab_pin.sym} 2980 -550 0 0 {name=l210 lab=a2}
C {lab_pin.sym} 3020 -520 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 3020 -550 0 1 {name=l212 lab=vss}
T {long l sets the delay} 3060 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3130 -400 0 0 {name=C3 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 3130 -430 0 1 {name=l213 lab=s2}
C {lab_pin.sym} 3130 -370 0 1 {name=l214 lab=vss}
T {sets the p2 to p2d delay} 3170 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3250 -650 0 0 {name=M53 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3270 -620 0 1 {name=l215 lab=d2}
C {lab_pin.sym} 3230 -650 0 0 {name=l216 lab=s2}
C {lab_pin.sym} 3270 -680 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 3270 -650 0 1 {name=l218 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3250 -550 0 0 {name=M54 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3270 -580 0 1 {name=l219 lab=d2}
C {lab_pin.sym} 3230 -550 0 0 {name=l220 lab=s2}
C {lab_pin.sym} 3270 -520 0 1 {name=l221 lab=vss}
C {lab_pin.sym} 3270 -550 0 1 {name=l222 lab=vss}
T {restores the edge} 3310 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -650 0 0 {name=M55 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -620 0 1 {name=l223 lab=d2b}
C {lab_pin.sym} 3480 -650 0 0 {name=l224 lab=d2}
C {lab_pin.sym} 3520 -680 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 3520 -650 0 1 {name=l226 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -550 0 0 {name=M56 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -580 0 1 {name=l227 lab=d2b}
C {lab_pin.sym} 3480 -550 0 0 {name=l228 lab=d2}
C {lab_pin.sym} 3520 -520 0 1 {name=l229 lab=vss}
C {lab_pin.sym} 3520 -550 0 1 {name=l230 lab=vss}
T {drives a buffer pair and gates} 3560 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 -650 0 0 {name=M57 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 -620 0 1 {name=l231 lab=p2d}
C {lab_pin.sym} 3780 -650 0 0 {name=l232 lab=d2b}
C {lab_pin.sym} 3820 -680 0 1 {name=l233 lab=vdd}
C {lab_pin.sym} 3820 -650 0 1 {name=l234 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 -550 0 0 {name=M58 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 -580 0 1 {name=l235 lab=p2d}
C {lab_pin.sym} 3780 -550 0 0 {name=l236 lab=d2b}
C {lab_pin.sym} 3820 -520 0 1 {name=l237 lab=vss}
C {lab_pin.sym} 3820 -550 0 1 {name=l238 lab=vss}
T {drives 300 fF of switch gates} 3860 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4050 -650 0 0 {name=M59 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4070 -620 0 1 {name=l239 lab=p2db}
C {lab_pin.sym} 4030 -650 0 0 {name=l240 lab=d2}
C {lab_pin.sym} 4070 -680 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 4070 -650 0 1 {name=l242 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4050 -550 0 0 {name=M60 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4070 -580 0 1 {name=l243 lab=p2db}
C {lab_pin.sym} 4030 -550 0 0 {name=l244 lab=d2}
C {lab_pin.sym} 4070 -520 0 1 {name=l245 lab=vss}
C {lab_pin.sym} 4070 -550 0 1 {name=l246 lab=vss}
T {drives 300 fF of switch gates} 4110 -610 0 0 0.2 0.2 {}
T {non-overlap delay 2} 3000 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -50 0 0 {name=M61 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -20 0 1 {name=l247 lab=g2}
C {lab_pin.sym} 2980 -50 0 0 {name=l248 lab=d2}
C {lab_pin.sym} 3020 -80 0 1 {name=l249 lab=vdd}
C {lab_pin.sym} 3020 -50 0 1 {name=l250 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 50 0 0 {name=M62 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 20 0 1 {name=l251 lab=g2}
C {lab_pin.sym} 2980 50 0 0 {name=l252 lab=d2}
C {lab_pin.sym} 3020 80 0 1 {name=l253 lab=vss}
C {lab_pin.sym} 3020 50 0 1 {name=l254 lab=vss}
T {long l sets the delay} 3060 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3130 200 0 0 {name=C4 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 3130 170 0 1 {name=l255 lab=g2}
C {lab_pin.sym} 3130 230 0 1 {name=l256 lab=vss}
T {keeps gated outputs clear of the other phase} 3170 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3250 -50 0 0 {name=M63 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3270 -20 0 1 {name=l257 lab=f2}
C {lab_pin.sym} 3230 -50 0 0 {name=l258 lab=g2}
C {lab_pin.sym} 3270 -80 0 1 {name=l259 lab=vdd}
C {lab_pin.sym} 3270 -50 0 1 {name=l260 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3250 50 0 0 {name=M64 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3270 20 0 1 {name=l261 lab=f2}
C {lab_pin.sym} 3230 50 0 0 {name=l262 lab=g2}
C {lab_pin.sym} 3270 80 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 3270 50 0 1 {name=l264 lab=vss}
T {restores the edge} 3310 -10 0 0 0.2 0.2 {}
T {fh gate} 0 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 740 0 0 {name=M65 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l265 lab=fh_n}
C {lab_pin.sym} -20 740 0 0 {name=l266 lab=d2}
C {lab_pin.sym} 20 710 0 1 {name=l267 lab=vdd}
C {lab_pin.sym} 20 740 0 1 {name=l268 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 740 0 0 {name=M66 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 770 0 1 {name=l269 lab=fh_n}
C {lab_pin.sym} 100 740 0 0 {name=l270 lab=bit_p}
C {lab_pin.sym} 140 710 0 1 {name=l271 lab=vdd}
C {lab_pin.sym} 140 740 0 1 {name=l272 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=M67 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l273 lab=fh_n}
C {lab_pin.sym} -20 840 0 0 {name=l274 lab=d2}
C {lab_pin.sym} 20 870 0 1 {name=l275 lab=fh_mid}
C {lab_pin.sym} 20 840 0 1 {name=l276 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 940 0 0 {name=M68 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 910 0 1 {name=l277 lab=fh_mid}
C {lab_pin.sym} -20 940 0 0 {name=l278 lab=bit_p}
C {lab_pin.sym} 20 970 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 20 940 0 1 {name=l280 lab=vss}
T {gating of the delayed phase} 60 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 750 0 0 {name=M69 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 780 0 1 {name=l281 lab=fh_p}
C {lab_pin.sym} 230 750 0 0 {name=l282 lab=fh_n}
C {lab_pin.sym} 270 720 0 1 {name=l283 lab=vdd}
C {lab_pin.sym} 270 750 0 1 {name=l284 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 850 0 0 {name=M70 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 820 0 1 {name=l285 lab=fh_p}
C {lab_pin.sym} 230 850 0 0 {name=l286 lab=fh_n}
C {lab_pin.sym} 270 880 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 270 850 0 1 {name=l288 lab=vss}
T {predriver of one output} 310 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1150 0 0 {name=M71 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1180 0 1 {name=l289 lab=fh}
C {lab_pin.sym} 480 1150 0 0 {name=l290 lab=fh_n}
C {lab_pin.sym} 520 1120 0 1 {name=l291 lab=vdd}
C {lab_pin.sym} 520 1150 0 1 {name=l292 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1250 0 0 {name=M72 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1220 0 1 {name=l293 lab=fh}
C {lab_pin.sym} 480 1250 0 0 {name=l294 lab=fh_n}
C {lab_pin.sym} 520 1280 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 520 1250 0 1 {name=l296 lab=vss}
T {drives 300 fF of switch gates} 560 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 1150 0 0 {name=M73 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 1180 0 1 {name=l297 lab=fhb}
C {lab_pin.sym} 730 1150 0 0 {name=l298 lab=fh_p}
C {lab_pin.sym} 770 1120 0 1 {name=l299 lab=vdd}
C {lab_pin.sym} 770 1150 0 1 {name=l300 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1250 0 0 {name=M74 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 1220 0 1 {name=l301 lab=fhb}
C {lab_pin.sym} 730 1250 0 0 {name=l302 lab=fh_p}
C {lab_pin.sym} 770 1280 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 770 1250 0 1 {name=l304 lab=vss}
T {drives 300 fF of switch gates} 810 1190 0 0 0.2 0.2 {}
T {fl gate} 1000 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 740 0 0 {name=M75 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=l305 lab=fl_n}
C {lab_pin.sym} 980 740 0 0 {name=l306 lab=d2}
C {lab_pin.sym} 1020 710 0 1 {name=l307 lab=vdd}
C {lab_pin.sym} 1020 740 0 1 {name=l308 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 740 0 0 {name=M76 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 770 0 1 {name=l309 lab=fl_n}
C {lab_pin.sym} 1100 740 0 0 {name=l310 lab=bit_n}
C {lab_pin.sym} 1140 710 0 1 {name=l311 lab=vdd}
C {lab_pin.sym} 1140 740 0 1 {name=l312 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 840 0 0 {name=M77 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 810 0 1 {name=l313 lab=fl_n}
C {lab_pin.sym} 980 840 0 0 {name=l314 lab=d2}
C {lab_pin.sym} 1020 870 0 1 {name=l315 lab=fl_mid}
C {lab_pin.sym} 1020 840 0 1 {name=l316 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 940 0 0 {name=M78 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 910 0 1 {name=l317 lab=fl_mid}
C {lab_pin.sym} 980 940 0 0 {name=l318 lab=bit_n}
C {lab_pin.sym} 1020 970 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 1020 940 0 1 {name=l320 lab=vss}
T {gating of the delayed phase} 1060 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 750 0 0 {name=M79 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 780 0 1 {name=l321 lab=fl_p}
C {lab_pin.sym} 1230 750 0 0 {name=l322 lab=fl_n}
C {lab_pin.sym} 1270 720 0 1 {name=l323 lab=vdd}
C {lab_pin.sym} 1270 750 0 1 {name=l324 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 850 0 0 {name=M80 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 820 0 1 {name=l325 lab=fl_p}
C {lab_pin.sym} 1230 850 0 0 {name=l326 lab=fl_n}
C {lab_pin.sym} 1270 880 0 1 {name=l327 lab=vss}
C {lab_pin.sym} 1270 850 0 1 {name=l328 lab=vss}
T {predriver of one output} 1310 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1150 0 0 {name=M81 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1180 0 1 {name=l329 lab=fl}
C {lab_pin.sym} 1480 1150 0 0 {name=l330 lab=fl_n}
C {lab_pin.sym} 1520 1120 0 1 {name=l331 lab=vdd}
C {lab_pin.sym} 1520 1150 0 1 {name=l332 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1250 0 0 {name=M82 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1220 0 1 {name=l333 lab=fl}
C {lab_pin.sym} 1480 1250 0 0 {name=l334 lab=fl_n}
C {lab_pin.sym} 1520 1280 0 1 {name=l335 lab=vss}
C {lab_pin.sym} 1520 1250 0 1 {name=l336 lab=vss}
T {drives 300 fF of switch gates} 1560 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 1150 0 0 {name=M83 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 1180 0 1 {name=l337 lab=flb}
C {lab_pin.sym} 1730 1150 0 0 {name=l338 lab=fl_p}
C {lab_pin.sym} 1770 1120 0 1 {name=l339 lab=vdd}
C {lab_pin.sym} 1770 1150 0 1 {name=l340 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 1250 0 0 {name=M84 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 1220 0 1 {name=l341 lab=flb}
C {lab_pin.sym} 1730 1250 0 0 {name=l342 lab=fl_p}
C {lab_pin.sym} 1770 1280 0 1 {name=l343 lab=vss}
C {lab_pin.sym} 1770 1250 0 1 {name=l344 lab=vss}
T {drives 300 fF of switch gates} 1810 1190 0 0 0.2 0.2 {}
T {si gate} 2000 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 740 0 0 {name=M85 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 1 {name=l345 lab=si_n}
C {lab_pin.sym} 1980 740 0 0 {name=l346 lab=d1}
C {lab_pin.sym} 2020 710 0 1 {name=l347 lab=vdd}
C {lab_pin.sym} 2020 740 0 1 {name=l348 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 740 0 0 {name=M86 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 770 0 1 {name=l349 lab=si_n}
C {lab_pin.sym} 2100 740 0 0 {name=l350 lab=cal_n}
C {lab_pin.sym} 2140 710 0 1 {name=l351 lab=vdd}
C {lab_pin.sym} 2140 740 0 1 {name=l352 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 840 0 0 {name=M87 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 810 0 1 {name=l353 lab=si_n}
C {lab_pin.sym} 1980 840 0 0 {name=l354 lab=d1}
C {lab_pin.sym} 2020 870 0 1 {name=l355 lab=si_mid}
C {lab_pin.sym} 2020 840 0 1 {name=l356 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 940 0 0 {name=M88 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 910 0 1 {name=l357 lab=si_mid}
C {lab_pin.sym} 1980 940 0 0 {name=l358 lab=cal_n}
C {lab_pin.sym} 2020 970 0 1 {name=l359 lab=vss}
C {lab_pin.sym} 2020 940 0 1 {name=l360 lab=vss}
T {gating of the delayed phase} 2060 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 750 0 0 {name=M89 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 780 0 1 {name=l361 lab=si_p}
C {lab_pin.sym} 2230 750 0 0 {name=l362 lab=si_n}
C {lab_pin.sym} 2270 720 0 1 {name=l363 lab=vdd}
C {lab_pin.sym} 2270 750 0 1 {name=l364 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 850 0 0 {name=M90 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 820 0 1 {name=l365 lab=si_p}
C {lab_pin.sym} 2230 850 0 0 {name=l366 lab=si_n}
C {lab_pin.sym} 2270 880 0 1 {name=l367 lab=vss}
C {lab_pin.sym} 2270 850 0 1 {name=l368 lab=vss}
T {predriver of one output} 2310 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1150 0 0 {name=M91 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1180 0 1 {name=l369 lab=si}
C {lab_pin.sym} 2480 1150 0 0 {name=l370 lab=si_n}
C {lab_pin.sym} 2520 1120 0 1 {name=l371 lab=vdd}
C {lab_pin.sym} 2520 1150 0 1 {name=l372 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1250 0 0 {name=M92 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 1220 0 1 {name=l373 lab=si}
C {lab_pin.sym} 2480 1250 0 0 {name=l374 lab=si_n}
C {lab_pin.sym} 2520 1280 0 1 {name=l375 lab=vss}
C {lab_pin.sym} 2520 1250 0 1 {name=l376 lab=vss}
T {drives 300 fF of switch gates} 2560 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 1150 0 0 {name=M93 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2770 1180 0 1 {name=l377 lab=sib}
C {lab_pin.sym} 2730 1150 0 0 {name=l378 lab=si_p}
C {lab_pin.sym} 2770 1120 0 1 {name=l379 lab=vdd}
C {lab_pin.sym} 2770 1150 0 1 {name=l380 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 1250 0 0 {name=M94 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2770 1220 0 1 {name=l381 lab=sib}
C {lab_pin.sym} 2730 1250 0 0 {name=l382 lab=si_p}
C {lab_pin.sym} 2770 1280 0 1 {name=l383 lab=vss}
C {lab_pin.sym} 2770 1250 0 1 {name=l384 lab=vss}
T {drives 300 fF of switch gates} 2810 1190 0 0 0.2 0.2 {}
T {sc gate} 3000 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 740 0 0 {name=M95 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 770 0 1 {name=l385 lab=sc_n}
C {lab_pin.sym} 2980 740 0 0 {name=l386 lab=d1}
C {lab_pin.sym} 3020 710 0 1 {name=l387 lab=vdd}
C {lab_pin.sym} 3020 740 0 1 {name=l388 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 740 0 0 {name=M96 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 770 0 1 {name=l389 lab=sc_n}
C {lab_pin.sym} 3100 740 0 0 {name=l390 lab=cal_p}
C {lab_pin.sym} 3140 710 0 1 {name=l391 lab=vdd}
C {lab_pin.sym} 3140 740 0 1 {name=l392 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 840 0 0 {name=M97 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 810 0 1 {name=l393 lab=sc_n}
C {lab_pin.sym} 2980 840 0 0 {name=l394 lab=d1}
C {lab_pin.sym} 3020 870 0 1 {name=l395 lab=sc_mid}
C {lab_pin.sym} 3020 840 0 1 {name=l396 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 940 0 0 {name=M98 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 910 0 1 {name=l397 lab=sc_mid}
C {lab_pin.sym} 2980 940 0 0 {name=l398 lab=cal_p}
C {lab_pin.sym} 3020 970 0 1 {name=l399 lab=vss}
C {lab_pin.sym} 3020 940 0 1 {name=l400 lab=vss}
T {gating of the delayed phase} 3060 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3250 750 0 0 {name=M99 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3270 780 0 1 {name=l401 lab=sc_p}
C {lab_pin.sym} 3230 750 0 0 {name=l402 lab=sc_n}
C {lab_pin.sym} 3270 720 0 1 {name=l403 lab=vdd}
C {lab_pin.sym} 3270 750 0 1 {name=l404 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3250 850 0 0 {name=M100 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3270 820 0 1 {name=l405 lab=sc_p}
C {lab_pin.sym} 3230 850 0 0 {name=l406 lab=sc_n}
C {lab_pin.sym} 3270 880 0 1 {name=l407 lab=vss}
C {lab_pin.sym} 3270 850 0 1 {name=l408 lab=vss}
T {predriver of one output} 3310 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 1150 0 0 {name=M101 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 1180 0 1 {name=l409 lab=sc}
C {lab_pin.sym} 3480 1150 0 0 {name=l410 lab=sc_n}
C {lab_pin.sym} 3520 1120 0 1 {name=l411 lab=vdd}
C {lab_pin.sym} 3520 1150 0 1 {name=l412 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1250 0 0 {name=M102 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 1220 0 1 {name=l413 lab=sc}
C {lab_pin.sym} 3480 1250 0 0 {name=l414 lab=sc_n}
C {lab_pin.sym} 3520 1280 0 1 {name=l415 lab=vss}
C {lab_pin.sym} 3520 1250 0 1 {name=l416 lab=vss}
T {drives 300 fF of switch gates} 3560 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3750 1150 0 0 {name=M103 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3770 1180 0 1 {name=l417 lab=scb}
C {lab_pin.sym} 3730 1150 0 0 {name=l418 lab=sc_p}
C {lab_pin.sym} 3770 1120 0 1 {name=l419 lab=vdd}
C {lab_pin.sym} 3770 1150 0 1 {name=l420 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3750 1250 0 0 {name=M104 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3770 1220 0 1 {name=l421 lab=scb}
C {lab_pin.sym} 3730 1250 0 0 {name=l422 lab=sc_p}
C {lab_pin.sym} 3770 1280 0 1 {name=l423 lab=vss}
C {lab_pin.sym} 3770 1250 0 1 {name=l424 lab=vss}
T {drives 300 fF of switch gates} 3810 1190 0 0 0.2 0.2 {}
T {reset} 0 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1950 0 0 {name=M105 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1980 0 1 {name=l425 lab=rs}
C {lab_pin.sym} -20 1950 0 0 {name=l426 lab=rst_n}
C {lab_pin.sym} 20 1920 0 1 {name=l427 lab=vdd}
C {lab_pin.sym} 20 1950 0 1 {name=l428 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2050 0 0 {name=M106 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2020 0 1 {name=l429 lab=rs}
C {lab_pin.sym} -20 2050 0 0 {name=l430 lab=rst_n}
C {lab_pin.sym} 20 2080 0 1 {name=l431 lab=vss}
C {lab_pin.sym} 20 2050 0 1 {name=l432 lab=vss}
T {drives 300 fF of switch gates} 60 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1950 0 0 {name=M107 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 1980 0 1 {name=l433 lab=rsb}
C {lab_pin.sym} 230 1950 0 0 {name=l434 lab=rst_p}
C {lab_pin.sym} 270 1920 0 1 {name=l435 lab=vdd}
C {lab_pin.sym} 270 1950 0 1 {name=l436 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 2050 0 0 {name=M108 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 2020 0 1 {name=l437 lab=rsb}
C {lab_pin.sym} 230 2050 0 0 {name=l438 lab=rst_p}
C {lab_pin.sym} 270 2080 0 1 {name=l439 lab=vss}
C {lab_pin.sym} 270 2050 0 1 {name=l440 lab=vss}
T {drives 300 fF of switch gates} 310 1990 0 0 0.2 0.2 {}
C {capa.sym} 0 -2300 0 0 {name=cw1 value=2f}
C {lab_pin.sym} 0 -2330 0 1 {name=l441 lab=a1}
C {lab_pin.sym} 0 -2270 0 1 {name=l442 lab=vss}
C {capa.sym} 120 -2300 0 0 {name=cw2 value=2f}
C {lab_pin.sym} 120 -2330 0 1 {name=l443 lab=a1b}
C {lab_pin.sym} 120 -2270 0 1 {name=l444 lab=vss}
C {capa.sym} 240 -2300 0 0 {name=cw3 value=2f}
C {lab_pin.sym} 240 -2330 0 1 {name=l445 lab=a2}
C {lab_pin.sym} 240 -2270 0 1 {name=l446 lab=vss}
C {capa.sym} 360 -2300 0 0 {name=cw4 value=2f}
C {lab_pin.sym} 360 -2330 0 1 {name=l447 lab=a2b}
C {lab_pin.sym} 360 -2270 0 1 {name=l448 lab=vss}
C {capa.sym} 480 -2300 0 0 {name=cw5 value=2f}
C {lab_pin.sym} 480 -2330 0 1 {name=l449 lab=bit_n}
C {lab_pin.sym} 480 -2270 0 1 {name=l450 lab=vss}
C {capa.sym} 600 -2300 0 0 {name=cw6 value=2f}
C {lab_pin.sym} 600 -2330 0 1 {name=l451 lab=bit_p}
C {lab_pin.sym} 600 -2270 0 1 {name=l452 lab=vss}
C {capa.sym} 720 -2300 0 0 {name=cw7 value=2f}
C {lab_pin.sym} 720 -2330 0 1 {name=l453 lab=cal_n}
C {lab_pin.sym} 720 -2270 0 1 {name=l454 lab=vss}
C {capa.sym} 840 -2300 0 0 {name=cw8 value=2f}
C {lab_pin.sym} 840 -2330 0 1 {name=l455 lab=cal_p}
C {lab_pin.sym} 840 -2270 0 1 {name=l456 lab=vss}
C {capa.sym} 960 -2300 0 0 {name=cw9 value=2f}
C {lab_pin.sym} 960 -2330 0 1 {name=l457 lab=ck_n}
C {lab_pin.sym} 960 -2270 0 1 {name=l458 lab=vss}
C {capa.sym} 1080 -2300 0 0 {name=cw10 value=2f}
C {lab_pin.sym} 1080 -2330 0 1 {name=l459 lab=ck_p}
C {lab_pin.sym} 1080 -2270 0 1 {name=l460 lab=vss}
C {capa.sym} 1200 -2300 0 0 {name=cw11 value=2f}
C {lab_pin.sym} 1200 -2330 0 1 {name=l461 lab=d1}
C {lab_pin.sym} 1200 -2270 0 1 {name=l462 lab=vss}
C {capa.sym} 1320 -2300 0 0 {name=cw12 value=2f}
C {lab_pin.sym} 1320 -2330 0 1 {name=l463 lab=d1b}
C {lab_pin.sym} 1320 -2270 0 1 {name=l464 lab=vss}
C {capa.sym} 1440 -2300 0 0 {name=cw13 value=2f}
C {lab_pin.sym} 1440 -2330 0 1 {name=l465 lab=d2}
C {lab_pin.sym} 1440 -2270 0 1 {name=l466 lab=vss}
C {capa.sym} 1560 -2300 0 0 {name=cw14 value=2f}
C {lab_pin.sym} 1560 -2330 0 1 {name=l467 lab=d2b}
C {lab_pin.sym} 1560 -2270 0 1 {name=l468 lab=vss}
C {capa.sym} 1680 -2300 0 0 {name=cw15 value=2f}
C {lab_pin.sym} 1680 -2330 0 1 {name=l469 lab=f1}
C {lab_pin.sym} 1680 -2270 0 1 {name=l470 lab=vss}
C {capa.sym} 1800 -2300 0 0 {name=cw16 value=2f}
C {lab_pin.sym} 1800 -2330 0 1 {name=l471 lab=f2}
C {lab_pin.sym} 1800 -2270 0 1 {name=l472 lab=vss}
C {capa.sym} 1920 -2300 0 0 {name=cw17 value=2f}
C {lab_pin.sym} 1920 -2330 0 1 {name=l473 lab=fh_mid}
C {lab_pin.sym} 1920 -2270 0 1 {name=l474 lab=vss}
C {capa.sym} 2040 -2300 0 0 {name=cw18 value=2f}
C {lab_pin.sym} 2040 -2330 0 1 {name=l475 lab=fh_n}
C {lab_pin.sym} 2040 -2270 0 1 {name=l476 lab=vss}
C {capa.sym} 2160 -2300 0 0 {name=cw19 value=2f}
C {lab_pin.sym} 2160 -2330 0 1 {name=l477 lab=fh_p}
C {lab_pin.sym} 2160 -2270 0 1 {name=l478 lab=vss}
C {capa.sym} 2280 -2300 0 0 {name=cw20 value=2f}
C {lab_pin.sym} 2280 -2330 0 1 {name=l479 lab=fl_mid}
C {lab_pin.sym} 2280 -2270 0 1 {name=l480 lab=vss}
C {capa.sym} 2400 -2300 0 0 {name=cw21 value=2f}
C {lab_pin.sym} 2400 -2330 0 1 {name=l481 lab=fl_n}
C {lab_pin.sym} 2400 -2270 0 1 {name=l482 lab=vss}
C {capa.sym} 2520 -2300 0 0 {name=cw22 value=2f}
C {lab_pin.sym} 2520 -2330 0 1 {name=l483 lab=fl_p}
C {lab_pin.sym} 2520 -2270 0 1 {name=l484 lab=vss}
C {capa.sym} 2640 -2300 0 0 {name=cw23 value=2f}
C {lab_pin.sym} 2640 -2330 0 1 {name=l485 lab=g1}
C {lab_pin.sym} 2640 -2270 0 1 {name=l486 lab=vss}
C {capa.sym} 2760 -2300 0 0 {name=cw24 value=2f}
C {lab_pin.sym} 2760 -2330 0 1 {name=l487 lab=g2}
C {lab_pin.sym} 2760 -2270 0 1 {name=l488 lab=vss}
C {capa.sym} 2880 -2300 0 0 {name=cw25 value=2f}
C {lab_pin.sym} 2880 -2330 0 1 {name=l489 lab=nor1_mid}
C {lab_pin.sym} 2880 -2270 0 1 {name=l490 lab=vss}
C {capa.sym} 3000 -2300 0 0 {name=cw26 value=2f}
C {lab_pin.sym} 3000 -2330 0 1 {name=l491 lab=nor2_mid}
C {lab_pin.sym} 3000 -2270 0 1 {name=l492 lab=vss}
C {capa.sym} 3120 -2300 0 0 {name=cw27 value=2f}
C {lab_pin.sym} 3120 -2330 0 1 {name=l493 lab=rst_n}
C {lab_pin.sym} 3120 -2270 0 1 {name=l494 lab=vss}
C {capa.sym} 3240 -2300 0 0 {name=cw28 value=2f}
C {lab_pin.sym} 3240 -2330 0 1 {name=l495 lab=rst_p}
C {lab_pin.sym} 3240 -2270 0 1 {name=l496 lab=vss}
C {capa.sym} 3360 -2300 0 0 {name=cw29 value=2f}
C {lab_pin.sym} 3360 -2330 0 1 {name=l497 lab=s1}
C {lab_pin.sym} 3360 -2270 0 1 {name=l498 lab=vss}
C {capa.sym} 3480 -2300 0 0 {name=cw30 value=2f}
C {lab_pin.sym} 3480 -2330 0 1 {name=l499 lab=s2}
C {lab_pin.sym} 3480 -2270 0 1 {name=l500 lab=vss}
C {capa.sym} 3600 -2300 0 0 {name=cw31 value=2f}
C {lab_pin.sym} 3600 -2330 0 1 {name=l501 lab=sc_mid}
C {lab_pin.sym} 3600 -2270 0 1 {name=l502 lab=vss}
C {capa.sym} 3720 -2300 0 0 {name=cw32 value=2f}
C {lab_pin.sym} 3720 -2330 0 1 {name=l503 lab=sc_n}
C {lab_pin.sym} 3720 -2270 0 1 {name=l504 lab=vss}
C {capa.sym} 3840 -2300 0 0 {name=cw33 value=2f}
C {lab_pin.sym} 3840 -2330 0 1 {name=l505 lab=sc_p}
C {lab_pin.sym} 3840 -2270 0 1 {name=l506 lab=vss}
C {capa.sym} 3960 -2300 0 0 {name=cw34 value=2f}
C {lab_pin.sym} 3960 -2330 0 1 {name=l507 lab=si_mid}
C {lab_pin.sym} 3960 -2270 0 1 {name=l508 lab=vss}
C {capa.sym} 4080 -2300 0 0 {name=cw35 value=2f}
C {lab_pin.sym} 4080 -2330 0 1 {name=l509 lab=si_n}
C {lab_pin.sym} 4080 -2270 0 1 {name=l510 lab=vss}
C {capa.sym} 4200 -2300 0 0 {name=cw36 value=2f}
C {lab_pin.sym} 4200 -2330 0 1 {name=l511 lab=si_p}
C {lab_pin.sym} 4200 -2270 0 1 {name=l512 lab=vss}
T {typed out by cells/clockgen.tcl, edit that file} -400 -680 0 0 0.2 0.2 {}
