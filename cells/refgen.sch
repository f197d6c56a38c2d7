v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=vrefp}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=vrefn}
C {opin.sym} -400 -120 0 0 {name=p3 lab=vcmo}
C {opin.sym} -400 -80 0 0 {name=p4 lab=vcmi}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -350 0 0 {name=R1 model=rppd w=1u l=43u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 0 -380 0 1 {name=l1 lab=vrefp}
C {lab_pin.sym} 0 -320 0 1 {name=l2 lab=tap1}
C {sg13g2_pr/rppd.sym} 0 -250 0 0 {name=R2 model=rppd w=1u l=43u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 0 -280 0 1 {name=l3 lab=tap1}
C {lab_pin.sym} 0 -220 0 1 {name=l4 lab=tap2}
C {sg13g2_pr/rppd.sym} 0 -150 0 0 {name=R3 model=rppd w=1u l=43u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 0 -180 0 1 {name=l5 lab=tap2}
C {lab_pin.sym} 0 -120 0 1 {name=l6 lab=tap3}
C {sg13g2_pr/rppd.sym} 0 -50 0 0 {name=R4 model=rppd w=1u l=43u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 0 -80 0 1 {name=l7 lab=tap3}
C {lab_pin.sym} 0 -20 0 1 {name=l8 lab=vcmo}
C {sg13g2_pr/rppd.sym} 0 50 0 0 {name=R5 model=rppd w=1u l=43u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 0 20 0 1 {name=l9 lab=vcmo}
C {lab_pin.sym} 0 80 0 1 {name=l10 lab=tap5}
C {sg13g2_pr/rppd.sym} 0 150 0 0 {name=R6 model=rppd w=1u l=43u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 0 120 0 1 {name=l11 lab=tap5}
C {lab_pin.sym} 0 180 0 1 {name=l12 lab=tap6}
C {sg13g2_pr/rppd.sym} 0 250 0 0 {name=R7 model=rppd w=1u l=43u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 0 220 0 1 {name=l13 lab=tap6}
C {lab_pin.sym} 0 280 0 1 {name=l14 lab=vcmi}
C {sg13g2_pr/rppd.sym} 0 350 0 0 {name=R8 model=rppd w=1u l=43u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 0 320 0 1 {name=l15 lab=vcmi}
C {lab_pin.sym} 0 380 0 1 {name=l16 lab=vrefn}
T {eight equal units of 11 k, ladder near 9 uA} 40 -390 0 0 0.2 0.2 {}
C {capa.sym} 150 -450 0 0 {name=cw1 value=3f}
C {lab_pin.sym} 150 -480 0 1 {name=l17 lab=tap1}
C {lab_pin.sym} 150 -420 0 1 {name=l18 lab=vss}
C {capa.sym} 270 -450 0 0 {name=cw2 value=3f}
C {lab_pin.sym} 270 -480 0 1 {name=l19 lab=tap2}
C {lab_pin.sym} 270 -420 0 1 {name=l20 lab=vss}
C {capa.sym} 390 -450 0 0 {name=cw3 value=3f}
C {lab_pin.sym} 390 -480 0 1 {name=l21 lab=tap3}
C {lab_pin.sym} 390 -420 0 1 {name=l22 lab=vss}
C {capa.sym} 510 -450 0 0 {name=cw4 value=3f}
C {lab_pin.sym} 510 -480 0 1 {name=l23 lab=tap5}
C {lab_pin.sym} 510 -420 0 1 {name=l24 lab=vss}
C {capa.sym} 630 -450 0 0 {name=cw5 value=3f}
C {lab_pin.sym} 630 -480 0 1 {name=l25 lab=tap6}
C {lab_pin.sym} 630 -420 0 1 {name=l26 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 -250 0 0 {name=C1 model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -280 0 1 {name=l27 lab=vcmi}
C {lab_pin.sym} 200 -220 0 1 {name=l28 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 -250 0 0 {name=C2 model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -280 0 1 {name=l29 lab=vcmi}
C {lab_pin.sym} 300 -220 0 1 {name=l30 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 -250 0 0 {name=C3 model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -280 0 1 {name=l31 lab=vcmi}
C {lab_pin.sym} 400 -220 0 1 {name=l32 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 -250 0 0 {name=C4 model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 500 -280 0 1 {name=l33 lab=vcmi}
C {lab_pin.sym} 500 -220 0 1 {name=l34 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 -250 0 0 {name=C5 model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -280 0 1 {name=l35 lab=vcmi}
C {lab_pin.sym} 600 -220 0 1 {name=l36 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 -250 0 0 {name=C6 model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 700 -280 0 1 {name=l37 lab=vcmi}
C {lab_pin.sym} 700 -220 0 1 {name=l38 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 -250 0 0 {name=C7 model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -280 0 1 {name=l39 lab=vcmi}
C {lab_pin.sym} 800 -220 0 1 {name=l40 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 -250 0 0 {name=C8 model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 900 -280 0 1 {name=l41 lab=vcmi}
C {lab_pin.sym} 900 -220 0 1 {name=l42 lab=vss}
T {19 pF, top plates of both integrators precharge from vcmi} 200 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -50 0 0 {name=C9 model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -80 0 1 {name=l43 lab=vcmo}
C {lab_pin.sym} 200 -20 0 1 {name=l44 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 -50 0 0 {name=C10 model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -80 0 1 {name=l45 lab=vcmo}
C {lab_pin.sym} 300 -20 0 1 {name=l46 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 -50 0 0 {name=C11 model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -80 0 1 {name=l47 lab=vcmo}
C {lab_pin.sym} 400 -20 0 1 {name=l48 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 -50 0 0 {name=C12 model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 500 -80 0 1 {name=l49 lab=vcmo}
C {lab_pin.sym} 500 -20 0 1 {name=l50 lab=vss}
T {10 pF for bottom plates and cmfb} 200 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -50 0 0 {name=C13 model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -80 0 1 {name=l51 lab=vrefp}
C {lab_pin.sym} 600 -20 0 1 {name=l52 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 150 0 0 {name=C17 model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 600 120 0 1 {name=l53 lab=vrefn}
C {lab_pin.sym} 600 180 0 1 {name=l54 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 -50 0 0 {name=C14 model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 700 -80 0 1 {name=l55 lab=vrefp}
C {lab_pin.sym} 700 -20 0 1 {name=l56 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 150 0 0 {name=C18 model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 700 120 0 1 {name=l57 lab=vrefn}
C {lab_pin.sym} 700 180 0 1 {name=l58 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 -50 0 0 {name=C15 model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -80 0 1 {name=l59 lab=vrefp}
C {lab_pin.sym} 800 -20 0 1 {name=l60 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 150 0 0 {name=C19 model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 800 120 0 1 {name=l61 lab=vrefn}
C {lab_pin.sym} 800 180 0 1 {name=l62 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 -50 0 0 {name=C16 model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 900 -80 0 1 {name=l63 lab=vrefp}
C {lab_pin.sym} 900 -20 0 1 {name=l64 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 150 0 0 {name=C20 model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 900 120 0 1 {name=l65 lab=vrefn}
C {lab_pin.sym} 900 180 0 1 {name=l66 lab=vss}
T {10 pF a reference, damps the bond wire at each switch edge} 600 -110 0 0 0.2 0.2 {}
T {typed out by cells/refgen.tcl, edit that file} -400 -280 0 0 0.2 0.2 {}
