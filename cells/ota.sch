v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} 40 690 0 1 {name=p2 lab=vss}
C {ipin.sym} 1460 270 0 0 {name=p3 lab=inp}
C {ipin.sym} 1980 270 0 0 {name=p4 lab=inn}
C {opin.sym} 2780 290 0 0 {name=p5 lab=outp}
C {opin.sym} 3240 290 0 0 {name=p6 lab=outn}
C {ipin.sym} 1190 570 0 0 {name=p7 lab=cmctl}
C {opin.sym} 980 495 0 1 {name=p8 lab=cmref}
C {iopin.sym} 40 180 0 1 {name=p9 lab=ibias}
C {iopin.sym} 1520 360 0 1 {name=p10 lab=x1p}
C {iopin.sym} 2030 360 0 1 {name=p11 lab=x1n}
C {iopin.sym} 1920 470 0 0 {name=p12 lab=trimcm}
T {bias and load reference} 60 -40 0 0 0.3 0.3 {weight=bold}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 110 0 0 {name=M1 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
N 120 110 135 110 {}
N 135 110 135 80 {}
N 135 80 120 80 {}
T {M1} 145 76 0 0 0.26 0.26 {weight=bold}
T {20u/1u ng=4} 145 94 0 0 0.22 0.22 {}
T {bias diode, 5 um} 145 113 0 0 0.2 0.2 {slant=italic}
T {fingers on every} 145 127 0 0 0.2 0.2 {slant=italic}
T {mirror} 145 141 0 0 0.2 0.2 {slant=italic}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 110 0 0 {name=M8 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
N 320 110 335 110 {}
N 335 110 335 80 {}
N 335 80 320 80 {}
T {M8} 345 76 0 0 0.26 0.26 {weight=bold}
T {5u/1u} 345 94 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 570 0 0 {name=M9 l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
N 120 570 135 570 {}
N 135 570 135 600 {}
N 135 600 120 600 {}
T {M9} 145 536 0 0 0.26 0.26 {weight=bold}
T {10u/2u} 145 554 0 0 0.22 0.22 {}
N 40 180 120 180 {}
N 80 110 80 180 {}
N 120 140 120 180 {}
N 120 180 280 180 {}
N 280 180 280 110 {}
N 320 140 320 480 {}
N 320 480 120 480 {}
N 120 480 120 540 {}
N 80 570 80 520 {}
N 80 520 120 520 {}
C {lab_wire.sym} 220 480 0 0 {name=l1 lab=nload}
T {cascode bias} 480 -40 0 0 0.3 0.3 {weight=bold}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 110 0 0 {name=M27 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
N 540 110 555 110 {}
N 555 110 555 80 {}
N 555 80 540 80 {}
T {M27} 565 76 0 0 0.26 0.26 {weight=bold}
T {10u/1u ng=2} 565 94 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 570 0 0 {name=M28 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
N 540 570 555 570 {}
N 555 570 555 600 {}
N 555 600 540 600 {}
T {M28} 565 536 0 0 0.26 0.26 {weight=bold}
T {0.15u/0.6u} 565 554 0 0 0.22 0.22 {}
T {narrow diode, keeps} 565 573 0 0 0.2 0.2 {slant=italic}
T {the drivers 50 mV} 565 587 0 0 0.2 0.2 {slant=italic}
T {out of triode} 565 601 0 0 0.2 0.2 {slant=italic}
N 500 110 480 110 {}
C {lab_pin.sym} 480 110 0 0 {name=l2 lab=ibias}
N 540 140 540 540 {}
N 500 570 500 520 {}
N 500 520 540 520 {}
C {lab_wire.sym} 540 300 0 0 {name=l3 lab=vcas}
T {rz replica} 720 -40 0 0 0.3 0.3 {weight=bold}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 110 0 0 {name=M22 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
N 780 110 795 110 {}
N 795 110 795 80 {}
N 795 80 780 80 {}
T {M22} 805 76 0 0 0.26 0.26 {weight=bold}
T {5u/1u} 805 94 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 270 0 0 {name=M23 l=2u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
N 780 270 800 270 {}
C {lab_pin.sym} 800 270 0 1 {name=l4 lab=vss}
T {M23} 805 220 0 0 0.26 0.26 {weight=bold}
T {2.4u/2u} 805 238 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 420 0 0 {name=M34 l=0.5u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
N 780 420 800 420 {}
C {lab_pin.sym} 800 420 0 1 {name=l5 lab=vss}
T {M34} 875 386 0 0 0.26 0.26 {weight=bold}
T {1.2u/0.5u} 875 404 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 570 0 1 {name=M24 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
N 780 570 765 570 {}
N 765 570 765 600 {}
N 765 600 780 600 {}
T {M24} 755 536 0 1 0.26 0.26 {weight=bold}
T {0.6u/0.5u} 755 554 0 1 0.22 0.22 {}
N 740 110 720 110 {}
C {lab_pin.sym} 720 110 0 0 {name=l6 lab=ibias}
N 780 140 780 240 {}
N 740 270 740 220 {}
N 740 220 780 220 {}
N 780 300 780 390 {}
N 780 345 860 345 {}
N 860 345 860 570 {}
N 860 570 820 570 {}
N 540 420 740 420 {}
N 780 450 780 540 {}
C {lab_wire.sym} 780 190 0 0 {name=l7 lab=vrz}
C {lab_wire.sym} 820 345 0 0 {name=l8 lab=rzrep}
C {lab_wire.sym} 780 495 0 0 {name=l9 lab=rzdrv}
T {common-mode control} 960 -40 0 0 0.3 0.3 {weight=bold}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 110 0 0 {name=M6 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
N 1040 110 1055 110 {}
N 1055 110 1055 80 {}
N 1055 80 1040 80 {}
T {M6} 1065 76 0 0 0.26 0.26 {weight=bold}
T {5u/1u} 1065 94 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 420 0 1 {name=M29 l=1u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
N 1040 420 1020 420 {}
C {lab_pin.sym} 1020 420 0 0 {name=l10 lab=vss}
T {M29} 1105 370 0 0 0.26 0.26 {weight=bold}
T {6u/1u} 1105 388 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 570 0 0 {name=M7 l=1u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
N 1040 570 1055 570 {}
N 1055 570 1055 600 {}
N 1055 600 1040 600 {}
T {M7} 1065 536 0 0 0.26 0.26 {weight=bold}
T {6u/1u} 1065 554 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 110 0 1 {name=M4 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
N 1280 110 1265 110 {}
N 1265 110 1265 80 {}
N 1265 80 1280 80 {}
T {M4} 1255 76 0 1 0.26 0.26 {weight=bold}
T {5u/1u} 1255 94 0 1 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 420 0 0 {name=M30 l=1u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
N 1280 420 1300 420 {}
C {lab_pin.sym} 1300 420 0 1 {name=l11 lab=vss}
T {M30} 1305 370 0 0 0.26 0.26 {weight=bold}
T {12u/1u ng=2} 1305 388 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 570 0 0 {name=M5 l=1u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
N 1280 570 1295 570 {}
N 1295 570 1295 600 {}
N 1295 600 1280 600 {}
T {M5} 1305 536 0 0 0.26 0.26 {weight=bold}
T {12u/1u ng=2} 1305 554 0 0 0.22 0.22 {}
N 1000 110 980 110 {}
C {lab_pin.sym} 980 110 0 0 {name=l12 lab=ibias}
N 1040 140 1040 390 {}
N 1080 420 1080 370 {}
N 1080 370 1040 370 {}
N 1040 450 1040 540 {}
N 1000 570 1000 520 {}
N 1000 520 1040 520 {}
N 1080 420 1240 420 {}
N 1040 495 980 495 {}
N 1280 140 1280 390 {}
N 1320 110 1320 190 {}
N 1320 190 1280 190 {}
N 1280 450 1280 540 {}
N 1240 570 1190 570 {}
C {lab_wire.sym} 1040 300 0 0 {name=l13 lab=cmcas}
C {lab_wire.sym} 1280 300 0 0 {name=l14 lab=pctl}
C {lab_wire.sym} 1280 495 0 0 {name=l15 lab=cmsrc}
T {first stage} 1440 -40 0 0 0.3 0.3 {weight=bold}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 110 0 0 {name=M3 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
N 1500 110 1515 110 {}
N 1515 110 1515 80 {}
N 1515 80 1500 80 {}
T {M3} 1525 76 0 0 0.26 0.26 {weight=bold}
T {20u/1u ng=4} 1525 94 0 0 0.22 0.22 {}
T {controlled part} 1525 113 0 0 0.2 0.2 {slant=italic}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 110 0 0 {name=M2 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
N 1760 110 1775 110 {}
N 1775 110 1775 80 {}
N 1775 80 1760 80 {}
T {M2} 1785 76 0 0 0.26 0.26 {weight=bold}
T {5u/1u} 1785 94 0 0 0.22 0.22 {}
T {fixed part of the} 1785 113 0 0 0.2 0.2 {slant=italic}
T {tail} 1785 127 0 0 0.2 0.2 {slant=italic}
N 1320 110 1460 110 {}
N 1720 110 1700 110 {}
C {lab_pin.sym} 1700 110 0 0 {name=l16 lab=ibias}
N 1500 140 1500 200 {}
N 1500 200 2280 200 {}
N 1760 140 1760 200 {}
C {lab_wire.sym} 2180 200 0 0 {name=l17 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 270 0 0 {name=M10 l=1u w=25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
N 1580 270 1595 270 {}
N 1595 270 1595 240 {}
N 1595 240 1580 240 {}
T {M10} 1605 236 0 0 0.26 0.26 {weight=bold}
T {25u/1u} 1605 254 0 0 0.22 0.22 {}
T {long pair for offset} 1588 322 0 0 0.2 0.2 {slant=italic}
T {and flicker} 1588 336 0 0 0.2 0.2 {slant=italic}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 270 0 0 {name=M13 l=1u w=25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
N 1780 270 1795 270 {}
N 1795 270 1795 240 {}
N 1795 240 1780 240 {}
T {M13} 1805 236 0 0 0.26 0.26 {weight=bold}
T {25u/1u} 1805 254 0 0 0.22 0.22 {}
T {each side split for} 1788 322 0 0 0.2 0.2 {slant=italic}
T {common centroid} 1788 336 0 0 0.2 0.2 {slant=italic}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 270 0 0 {name=M11 l=1u w=25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
N 2080 270 2095 270 {}
N 2095 270 2095 240 {}
N 2095 240 2080 240 {}
T {M11} 2105 236 0 0 0.26 0.26 {weight=bold}
T {25u/1u} 2105 254 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 270 0 0 {name=M12 l=1u w=25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
N 2280 270 2295 270 {}
N 2295 270 2295 240 {}
N 2295 240 2280 240 {}
T {M12} 2305 236 0 0 0.26 0.26 {weight=bold}
T {25u/1u} 2305 254 0 0 0.22 0.22 {}
N 1580 240 1580 200 {}
N 1780 240 1780 200 {}
N 2080 240 2080 200 {}
N 2280 240 2280 200 {}
N 1540 270 1460 270 {}
N 2040 270 1980 270 {}
N 1740 270 1728 270 {}
C {lab_pin.sym} 1728 270 0 0 {name=l18 lab=inp}
N 2240 270 2228 270 {}
C {lab_pin.sym} 2228 270 0 0 {name=l19 lab=inn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 570 0 0 {name=M14 l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
N 1580 570 1595 570 {}
N 1595 570 1595 600 {}
N 1595 600 1580 600 {}
T {M14} 1605 536 0 0 0.26 0.26 {weight=bold}
T {40u/2u ng=4} 1605 554 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 570 0 0 {name=M15 l=2u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
N 2280 570 2295 570 {}
N 2295 570 2295 600 {}
N 2295 600 2280 600 {}
T {M15} 2305 536 0 0 0.26 0.26 {weight=bold}
T {40u/2u ng=4} 2305 554 0 0 0.22 0.22 {}
N 1540 570 1528 570 {}
C {lab_pin.sym} 1528 570 0 0 {name=l20 lab=nload}
N 2240 570 2228 570 {}
C {lab_pin.sym} 2228 570 0 0 {name=l21 lab=nload}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 570 0 1 {name=M32 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
N 1780 570 1765 570 {}
N 1765 570 1765 600 {}
N 1765 600 1780 600 {}
T {M32} 1755 536 0 1 0.26 0.26 {weight=bold}
T {2u/4u} 1755 554 0 1 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 570 0 0 {name=M31 l=4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
N 1920 570 1935 570 {}
N 1935 570 1935 600 {}
N 1935 600 1920 600 {}
T {M31} 1945 536 0 0 0.26 0.26 {weight=bold}
T {4u/4u ng=2} 1945 554 0 0 0.22 0.22 {}
T {fed by the trim dac} 1935 428 0 0 0.2 0.2 {slant=italic}
T {copy on icm} 1935 442 0 0 0.2 0.2 {slant=italic}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 570 0 0 {name=M33 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
N 2080 570 2095 570 {}
N 2095 570 2095 600 {}
N 2095 600 2080 600 {}
T {M33} 2105 536 0 0 0.26 0.26 {weight=bold}
T {2u/4u} 2105 554 0 0 0.22 0.22 {}
N 1820 570 1880 570 {}
N 1880 570 1880 510 {}
N 1880 510 1920 510 {}
N 1920 540 1920 470 {}
N 1920 510 2040 510 {}
N 2040 510 2040 570 {}
N 1580 300 1580 360 {}
N 1780 300 1780 360 {}
N 1580 540 1580 360 {}
N 1780 540 1780 360 {}
N 2080 300 2080 360 {}
N 2280 300 2280 360 {}
N 2080 540 2080 360 {}
N 2280 540 2280 360 {}
N 1520 360 1780 360 {}
N 2030 360 2280 360 {}
T {second stage and compensation} 2440 -40 0 0 0.3 0.3 {weight=bold}
C {sg13g2_pr/sg13_lv_nmos.sym} 2530 270 1 0 {name=M20 l=2u w=19.2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
N 2530 290 2530 310 {}
C {lab_pin.sym} 2530 310 0 1 {name=l22 lab=vss}
T {M20} 2515 190 0 1 0.26 0.26 {weight=bold}
T {19.2u/2u ng=8} 2515 208 0 1 0.22 0.22 {}
T {triode, ron near} 2515 227 0 1 0.2 0.2 {slant=italic}
T {2/gm of the driver} 2515 241 0 1 0.2 0.2 {slant=italic}
C {sg13g2_pr/cap_cmim.sym} 2630 290 3 0 {name=C1 model=cap_cmim w=31.6u l=31.6u m=1 spiceprefix=X hide_texts=true}
T {C1} 2600 180 0 0 0.26 0.26 {weight=bold}
T {31.6u/31.6u} 2600 198 0 0 0.22 0.22 {}
T {1.5 pF} 2600 216 0 0 0.22 0.22 {}
T {cc for 16 MHz with} 2600 235 0 0 0.2 0.2 {slant=italic}
T {the integrator} 2600 249 0 0 0.2 0.2 {slant=italic}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 110 0 0 {name=M16 l=1u w=100u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
N 2720 110 2735 110 {}
N 2735 110 2735 80 {}
N 2735 80 2720 80 {}
T {M16} 2745 76 0 0 0.26 0.26 {weight=bold}
T {100u/1u ng=20} 2745 94 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 420 0 0 {name=M25 l=0.5u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
N 2720 420 2740 420 {}
C {lab_pin.sym} 2740 420 0 1 {name=l23 lab=vss}
T {M25} 2745 370 0 0 0.26 0.26 {weight=bold}
T {24u/0.5u ng=8} 2745 388 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 570 0 0 {name=M17 l=0.5u w=12u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
N 2720 570 2735 570 {}
N 2735 570 2735 600 {}
N 2735 600 2720 600 {}
T {M17} 2745 536 0 0 0.26 0.26 {weight=bold}
T {12u/0.5u ng=8} 2745 554 0 0 0.22 0.22 {}
N 2530 250 2530 230 {}
C {lab_pin.sym} 2530 230 0 1 {name=l24 lab=vrz}
N 2680 110 2660 110 {}
C {lab_pin.sym} 2660 110 0 0 {name=l25 lab=ibias}
N 2680 420 2660 420 {}
C {lab_pin.sym} 2660 420 0 0 {name=l26 lab=vcas}
N 2500 290 2470 290 {}
N 2470 290 2470 570 {}
N 2470 570 2680 570 {}
N 2470 290 2445 290 {}
C {lab_pin.sym} 2445 290 0 0 {name=l27 lab=x1p}
N 2560 290 2600 290 {}
N 2660 290 2720 290 {}
N 2720 140 2720 390 {}
N 2720 450 2720 540 {}
N 2720 290 2780 290 {}
C {lab_wire.sym} 2580 290 0 0 {name=l28 lab=zp}
C {lab_wire.sym} 2720 495 0 0 {name=l29 lab=dp}
C {sg13g2_pr/sg13_lv_nmos.sym} 2990 270 1 0 {name=M21 l=2u w=19.2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
N 2990 290 2990 310 {}
C {lab_pin.sym} 2990 310 0 1 {name=l30 lab=vss}
T {M21} 2975 190 0 1 0.26 0.26 {weight=bold}
T {19.2u/2u ng=8} 2975 208 0 1 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 3090 290 3 0 {name=C2 model=cap_cmim w=31.6u l=31.6u m=1 spiceprefix=X hide_texts=true}
T {C2} 3060 180 0 0 0.26 0.26 {weight=bold}
T {31.6u/31.6u} 3060 198 0 0 0.22 0.22 {}
T {1.5 pF} 3060 216 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3160 110 0 0 {name=M18 l=1u w=100u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
N 3180 110 3195 110 {}
N 3195 110 3195 80 {}
N 3195 80 3180 80 {}
T {M18} 3205 76 0 0 0.26 0.26 {weight=bold}
T {100u/1u ng=20} 3205 94 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3160 420 0 0 {name=M26 l=0.5u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
N 3180 420 3200 420 {}
C {lab_pin.sym} 3200 420 0 1 {name=l31 lab=vss}
T {M26} 3205 370 0 0 0.26 0.26 {weight=bold}
T {24u/0.5u ng=8} 3205 388 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3160 570 0 0 {name=M19 l=0.5u w=12u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
N 3180 570 3195 570 {}
N 3195 570 3195 600 {}
N 3195 600 3180 600 {}
T {M19} 3205 536 0 0 0.26 0.26 {weight=bold}
T {12u/0.5u ng=8} 3205 554 0 0 0.22 0.22 {}
N 2990 250 2990 230 {}
C {lab_pin.sym} 2990 230 0 1 {name=l32 lab=vrz}
N 3140 110 3120 110 {}
C {lab_pin.sym} 3120 110 0 0 {name=l33 lab=ibias}
N 3140 420 3120 420 {}
C {lab_pin.sym} 3120 420 0 0 {name=l34 lab=vcas}
N 2960 290 2930 290 {}
N 2930 290 2930 570 {}
N 2930 570 3140 570 {}
N 2930 290 2905 290 {}
C {lab_pin.sym} 2905 290 0 0 {name=l35 lab=x1n}
N 3020 290 3060 290 {}
N 3120 290 3180 290 {}
N 3180 140 3180 390 {}
N 3180 450 3180 540 {}
N 3180 290 3240 290 {}
C {lab_wire.sym} 3040 290 0 0 {name=l36 lab=zn}
C {lab_wire.sym} 3180 495 0 0 {name=l37 lab=dn}
N 40 0 3320 0 {}
N 40 690 3320 690 {}
N 120 80 120 0 {}
N 320 80 320 0 {}
N 540 80 540 0 {}
N 780 80 780 0 {}
N 1040 80 1040 0 {}
N 1280 80 1280 0 {}
N 1500 80 1500 0 {}
N 1760 80 1760 0 {}
N 2720 80 2720 0 {}
N 3180 80 3180 0 {}
N 120 600 120 690 {}
N 540 600 540 690 {}
N 780 600 780 690 {}
N 1040 600 1040 690 {}
N 1280 600 1280 690 {}
N 1580 600 1580 690 {}
N 1780 600 1780 690 {}
N 1920 600 1920 690 {}
N 2080 600 2080 690 {}
N 2280 600 2280 690 {}
N 2720 600 2720 690 {}
N 3180 600 3180 690 {}
T {typed out by cells/ota.tcl, edit that file} 0 760 0 0 0.2 0.2 {}
