v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=inp}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=inn}
C {opin.sym} -600 -240 0 0 {name=p5 lab=outp}
C {opin.sym} -600 -200 0 0 {name=p6 lab=outn}
C {ipin.sym} -600 -160 0 0 {name=p7 lab=cmctl}
C {opin.sym} -600 -120 0 0 {name=p8 lab=cmref}
C {iopin.sym} -600 -80 0 0 {name=p9 lab=ibias}
C {iopin.sym} -600 -40 0 0 {name=p10 lab=x1p}
C {iopin.sym} -600 0 0 0 {name=p11 lab=x1n}
C {iopin.sym} -600 40 0 0 {name=p12 lab=trimcm}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=M1 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -570 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 -630 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=vdd}
T {bias diode, 5 um fingers on every mirror} 40 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -600 0 0 {name=M2 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -570 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 180 -600 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 220 -630 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 220 -600 0 1 {name=l8 lab=vdd}
T {fixed part of the tail} 240 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=M3 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -570 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 380 -600 0 0 {name=l10 lab=pctl}
C {lab_pin.sym} 420 -630 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 420 -600 0 1 {name=l12 lab=vdd}
T {controlled part} 440 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=M4 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -570 0 1 {name=l13 lab=pctl}
C {lab_pin.sym} 580 -600 0 0 {name=l14 lab=pctl}
C {lab_pin.sym} 620 -630 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 620 -600 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -400 0 0 {name=M5 l=1u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l17 lab=cmsrc}
C {lab_pin.sym} 580 -400 0 0 {name=l18 lab=cmctl}
C {lab_pin.sym} 620 -370 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 620 -400 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=M30 l=1u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l21 lab=pctl}
C {lab_pin.sym} 580 -300 0 0 {name=l22 lab=cmcas}
C {lab_pin.sym} 620 -270 0 1 {name=l23 lab=cmsrc}
C {lab_pin.sym} 620 -300 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -600 0 0 {name=M6 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -570 0 1 {name=l25 lab=cmcas}
C {lab_pin.sym} 780 -600 0 0 {name=l26 lab=ibias}
C {lab_pin.sym} 820 -630 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 820 -600 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -300 0 0 {name=M29 l=1u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=l29 lab=cmcas}
C {lab_pin.sym} 780 -300 0 0 {name=l30 lab=cmcas}
C {lab_pin.sym} 820 -270 0 1 {name=l31 lab=cmref}
C {lab_pin.sym} 820 -300 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -400 0 0 {name=M7 l=1u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=l33 lab=cmref}
C {lab_pin.sym} 780 -400 0 0 {name=l34 lab=cmref}
C {lab_pin.sym} 820 -370 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 820 -400 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -600 0 0 {name=M8 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -570 0 1 {name=l37 lab=nload}
C {lab_pin.sym} 980 -600 0 0 {name=l38 lab=ibias}
C {lab_pin.sym} 1020 -630 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1020 -600 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -400 0 0 {name=M9 l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l41 lab=nload}
C {lab_pin.sym} 980 -400 0 0 {name=l42 lab=nload}
C {lab_pin.sym} 1020 -370 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1020 -400 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M10 l=1u w=25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l45 lab=x1p}
C {lab_pin.sym} -20 -200 0 0 {name=l46 lab=inp}
C {lab_pin.sym} 20 -230 0 1 {name=l47 lab=tail}
C {lab_pin.sym} 20 -200 0 1 {name=l48 lab=tail}
T {long pair for offset and flicker} 40 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=M11 l=1u w=25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -170 0 1 {name=l49 lab=x1n}
C {lab_pin.sym} 180 -200 0 0 {name=l50 lab=inn}
C {lab_pin.sym} 220 -230 0 1 {name=l51 lab=tail}
C {lab_pin.sym} 220 -200 0 1 {name=l52 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=M12 l=1u w=25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -170 0 1 {name=l53 lab=x1n}
C {lab_pin.sym} 380 -200 0 0 {name=l54 lab=inn}
C {lab_pin.sym} 420 -230 0 1 {name=l55 lab=tail}
C {lab_pin.sym} 420 -200 0 1 {name=l56 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M13 l=1u w=25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -170 0 1 {name=l57 lab=x1p}
C {lab_pin.sym} 580 -200 0 0 {name=l58 lab=inp}
C {lab_pin.sym} 620 -230 0 1 {name=l59 lab=tail}
C {lab_pin.sym} 620 -200 0 1 {name=l60 lab=tail}
T {each side split for common centroid} 640 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M14 l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l61 lab=x1p}
C {lab_pin.sym} -20 0 0 0 {name=l62 lab=nload}
C {lab_pin.sym} 20 30 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M15 l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l65 lab=x1n}
C {lab_pin.sym} 180 0 0 0 {name=l66 lab=nload}
C {lab_pin.sym} 220 30 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -800 0 0 {name=M31 l=4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -830 0 1 {name=l69 lab=trimcm}
C {lab_pin.sym} -20 -800 0 0 {name=l70 lab=trimcm}
C {lab_pin.sym} 20 -770 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 20 -800 0 1 {name=l72 lab=vss}
T {fed by a replica of the trim dac} 40 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -800 0 0 {name=M32 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -830 0 1 {name=l73 lab=x1p}
C {lab_pin.sym} 180 -800 0 0 {name=l74 lab=trimcm}
C {lab_pin.sym} 220 -770 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 220 -800 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -800 0 0 {name=M33 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -830 0 1 {name=l77 lab=x1n}
C {lab_pin.sym} 380 -800 0 0 {name=l78 lab=trimcm}
C {lab_pin.sym} 420 -770 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 420 -800 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M16 l=1u w=100u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l81 lab=outp}
C {lab_pin.sym} -20 200 0 0 {name=l82 lab=ibias}
C {lab_pin.sym} 20 170 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M17 l=0.5u w=12u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l85 lab=dp}
C {lab_pin.sym} -20 400 0 0 {name=l86 lab=x1p}
C {lab_pin.sym} 20 430 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M25 l=0.5u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l89 lab=outp}
C {lab_pin.sym} -20 300 0 0 {name=l90 lab=vcas}
C {lab_pin.sym} 20 330 0 1 {name=l91 lab=dp}
C {lab_pin.sym} 20 300 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M18 l=1u w=100u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l93 lab=outn}
C {lab_pin.sym} 180 200 0 0 {name=l94 lab=ibias}
C {lab_pin.sym} 220 170 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 220 200 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=M19 l=0.5u w=12u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l97 lab=dn}
C {lab_pin.sym} 180 400 0 0 {name=l98 lab=x1n}
C {lab_pin.sym} 220 430 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 220 400 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=M26 l=0.5u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l101 lab=outn}
C {lab_pin.sym} 180 300 0 0 {name=l102 lab=vcas}
C {lab_pin.sym} 220 330 0 1 {name=l103 lab=dn}
C {lab_pin.sym} 220 300 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M20 l=2u w=19.2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l105 lab=zp}
C {lab_pin.sym} 380 200 0 0 {name=l106 lab=vrz}
C {lab_pin.sym} 420 230 0 1 {name=l107 lab=x1p}
C {lab_pin.sym} 420 200 0 1 {name=l108 lab=vss}
T {triode, ron near 2/gm of the driver} 440 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 400 0 0 {name=C1 model=cap_cmim w=31.6u l=31.6u m=1 spiceprefix=X}
C {lab_pin.sym} 400 370 0 1 {name=l109 lab=zp}
C {lab_pin.sym} 400 430 0 1 {name=l110 lab=outp}
T {cc for 16 MHz with the integrator} 440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M21 l=2u w=19.2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l111 lab=zn}
C {lab_pin.sym} 580 200 0 0 {name=l112 lab=vrz}
C {lab_pin.sym} 620 230 0 1 {name=l113 lab=x1n}
C {lab_pin.sym} 620 200 0 1 {name=l114 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=C2 model=cap_cmim w=31.6u l=31.6u m=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 1 {name=l115 lab=zn}
C {lab_pin.sym} 600 430 0 1 {name=l116 lab=outn}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M22 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l117 lab=vrz}
C {lab_pin.sym} 780 0 0 0 {name=l118 lab=ibias}
C {lab_pin.sym} 820 -30 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M23 l=2u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l121 lab=vrz}
C {lab_pin.sym} 780 200 0 0 {name=l122 lab=vrz}
C {lab_pin.sym} 820 230 0 1 {name=l123 lab=rzrep}
C {lab_pin.sym} 820 200 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M34 l=0.5u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l125 lab=rzrep}
C {lab_pin.sym} 780 300 0 0 {name=l126 lab=vcas}
C {lab_pin.sym} 820 330 0 1 {name=l127 lab=rzdrv}
C {lab_pin.sym} 820 300 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=M24 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l129 lab=rzdrv}
C {lab_pin.sym} 780 400 0 0 {name=l130 lab=rzrep}
C {lab_pin.sym} 820 430 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 820 400 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=M27 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 230 0 1 {name=l133 lab=vcas}
C {lab_pin.sym} 980 200 0 0 {name=l134 lab=ibias}
C {lab_pin.sym} 1020 170 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 1020 200 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=M28 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l137 lab=vcas}
C {lab_pin.sym} 980 400 0 0 {name=l138 lab=vcas}
C {lab_pin.sym} 1020 430 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1020 400 0 1 {name=l140 lab=vss}
T {narrow diode, keeps the drivers 50 mV out of triode} 1040 340 0 0 0.2 0.2 {}
T {typed out by cells/ota.tcl, edit that file} -600 -480 0 0 0.2 0.2 {}
