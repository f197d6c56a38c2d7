source [file join [file dirname [info script]] schematic.tcl]

sheet ota
pins -600 -400 {
    vdd inout vss inout inp in inn in outp out outn out
    cmctl in cmref out ibias inout x1p inout x1n inout
}

# bias mirrors
device pmos M1 0 -600 {D ibias G ibias S vdd B vdd} {w 20u l 1u ng 4} {bias diode at 0.5 uA/sq}
device pmos M2 200 -600 {D tail G ibias S vdd B vdd} {w 20u l 1u ng 4} {fixed half of the tail}
device pmos M3 400 -600 {D tail G pctl S vdd B vdd} {w 20u l 1u ng 4} {controlled half, 2x the diode}
device pmos M4 600 -600 {D pctl G pctl S vdd B vdd} {w 10u l 1u ng 2} {cm control diode}
device nmos M5 600 -400 {D pctl G cmctl S vss B vss} {w 4u l 1u} {cm control at 1.25 uA/sq}
device pmos M6 800 -600 {D cmref G ibias S vdd B vdd} {w 5u l 1u} {quarter of the bias}
device nmos M7 800 -400 {D cmref G cmref S vss B vss} {w 2u l 1u} {density of the cm control}
device pmos M8 1000 -600 {D nload G ibias S vdd B vdd} {w 5u l 1u} {quarter of the bias}
device nmos M9 1000 -400 {D nload G nload S vss B vss} {w 10u l 2u} {load reference, 5x smaller}

# input pair
device pmos M10 0 -200 {D x1p G inp S tail B tail} {w 25u l 1u} {long pair for offset and flicker}
device pmos M11 200 -200 {D x1n G inn S tail B tail} {w 25u l 1u}
device pmos M12 400 -200 {D x1n G inn S tail B tail} {w 25u l 1u}
device pmos M13 600 -200 {D x1p G inp S tail B tail} {w 25u l 1u} {each side split for common centroid}

# first-stage loads
device nmos M14 0 0 {D x1p G nload S vss B vss} {w 50u l 2u ng 5} {low density keeps vdsat under 0.12 V}
device nmos M15 200 0 {D x1n G nload S vss B vss} {w 50u l 2u ng 5}

# second stage
device pmos M16 0 200 {D outp G ibias S vdd B vdd} {w 100u l 1u ng 20} {5x the bias for slew into cl}
device nmos M17 0 400 {D dp G x1p S vss B vss} {w 12u l 0.5u ng 8} {2 uA/sq, gate above 0.22 V hot}
device nmos M25 0 300 {D outp G vcas S dp B vss} {w 24u l 0.5u ng 8} {cascode, the nmos early voltage is 2 V}
device pmos M18 200 200 {D outn G ibias S vdd B vdd} {w 100u l 1u ng 20}
device nmos M19 200 400 {D dn G x1n S vss B vss} {w 12u l 0.5u ng 8}
device nmos M26 200 300 {D outn G vcas S dn B vss} {w 24u l 0.5u ng 8}

# compensation
device nmos M20 400 200 {D zp G vrz S x1p B vss} {w 11u l 0.5u} {triode, ron near 2/gm of the driver}
device cap C1 400 400 {c0 zp c1 outp} {w 31.6u l 31.6u} {cc for 16 MHz with the integrator}
device nmos M21 600 200 {D zn G vrz S x1n B vss} {w 11u l 0.5u}
device cap C2 600 400 {c0 zn c1 outn} {w 31.6u l 31.6u}

# rz replica
device pmos M22 800 0 {D vrz G ibias S vdd B vdd} {w 5u l 1u} {quarter of the bias}
device nmos M23 800 200 {D vrz G vrz S rzrep B vss} {w 2u l 0.5u} {length of rz, sets ron*gm}
device nmos M24 800 400 {D rzrep G rzrep S vss B vss} {w 0.6u l 0.5u} {driver density, 1/20 of its width}

# cascode bias
device pmos M27 1000 200 {D vcas G ibias S vdd B vdd} {w 5u l 1u} {quarter of the bias}
device nmos M28 1000 400 {D vcas G vcas S vss B vss} {w 0.5u l 4u} {weak diode, leaves the driver 0.15 V}

wires 1200 0 {tail 5f pctl 3f nload 4f zp 3f zn 3f vrz 3f rzrep 2f dp 3f dn 3f vcas 3f}

save
