source [file join [file dirname [info script]] schematic.tcl]

sheet ota
pins -600 -400 {
    vdd inout vss inout inp in inn in outp out outn out
    cmctl in cmref out ibias inout x1p inout x1n inout trimcm inout
}

# bias and tail
device pmos M1 0 -600 {D ibias G ibias S vdd B vdd} {w 20u l 1u ng 4} {bias diode, 5 um fingers on every mirror}
device pmos M2 200 -600 {D tail G ibias S vdd B vdd} {w 5u l 1u} {fixed part of the tail}
device pmos M3 400 -600 {D tail G pctl S vdd B vdd} {w 20u l 1u ng 4} {controlled part}
device pmos M4 600 -600 {D pctl G pctl S vdd B vdd} {w 5u l 1u}

# common-mode control
# M30 and M29 hold the drain of M5 at cmref, so M5 copies M7 at equal Vds. The tail then
# equals the loads at cmctl = cmref.
device nmos M5 600 -400 {D cmsrc G cmctl S vss B vss} {w 12u l 1u ng 2}
device nmos M30 600 -300 {D pctl G cmcas S cmsrc B vss} {w 12u l 1u ng 2}
device pmos M6 800 -600 {D cmcas G ibias S vdd B vdd} {w 5u l 1u}
device nmos M29 800 -300 {D cmcas G cmcas S cmref B vss} {w 6u l 1u}
device nmos M7 800 -400 {D cmref G cmref S vss B vss} {w 6u l 1u}

# load reference
# The loads sit at a higher Vds than M9 and sink more than their 4:1 ratio, so the tail
# is sized to their current rather than to the ratio.
device pmos M8 1000 -600 {D nload G ibias S vdd B vdd} {w 5u l 1u}
device nmos M9 1000 -400 {D nload G nload S vss B vss} {w 10u l 2u}

# input pair
device pmos M10 0 -200 {D x1p G inp S tail B tail} {w 25u l 1u} {long pair for offset and flicker}
device pmos M11 200 -200 {D x1n G inn S tail B tail} {w 25u l 1u}
device pmos M12 400 -200 {D x1n G inn S tail B tail} {w 25u l 1u}
device pmos M13 600 -200 {D x1p G inp S tail B tail} {w 25u l 1u} {each side split for common centroid}

# first-stage loads
device nmos M14 0 0 {D x1p G nload S vss B vss} {w 40u l 2u ng 4}
device nmos M15 200 0 {D x1n G nload S vss B vss} {w 40u l 2u ng 4}

# trim dac common-mode sink
device nmos M31 0 -800 {D trimcm G trimcm S vss B vss} {w 4u l 4u ng 2} {fed by a replica of the trim dac}
device nmos M32 200 -800 {D x1p G trimcm S vss B vss} {w 2u l 4u}
device nmos M33 400 -800 {D x1n G trimcm S vss B vss} {w 2u l 4u}

# second stage
device pmos M16 0 200 {D outp G ibias S vdd B vdd} {w 100u l 1u ng 20}
device nmos M17 0 400 {D dp G x1p S vss B vss} {w 12u l 0.5u ng 8}
device nmos M25 0 300 {D outp G vcas S dp B vss} {w 24u l 0.5u ng 8}
device pmos M18 200 200 {D outn G ibias S vdd B vdd} {w 100u l 1u ng 20}
device nmos M19 200 400 {D dn G x1n S vss B vss} {w 12u l 0.5u ng 8}
device nmos M26 200 300 {D outn G vcas S dn B vss} {w 24u l 0.5u ng 8}

# compensation
device nmos M20 400 200 {D zp G vrz S x1p B vss} {w 19.2u l 2u ng 8} {triode, ron near 2/gm of the driver}
device cap C1 400 400 {c0 zp c1 outp} {w 31.6u l 31.6u} {cc for 16 MHz with the integrator}
device nmos M21 600 200 {D zn G vrz S x1n B vss} {w 19.2u l 2u ng 8}
device cap C2 600 400 {c0 zn c1 outn} {w 31.6u l 31.6u}

# rz replica
# M23 is one finger of rz at the current density of the driver, so ron*gm follows the
# finger count. M34 and M24 copy a slice of the cascode and the driver, so rzrep sits at x1.
device pmos M22 800 0 {D vrz G ibias S vdd B vdd} {w 5u l 1u}
device nmos M23 800 200 {D vrz G vrz S rzrep B vss} {w 2.4u l 2u}
device nmos M34 800 300 {D rzrep G vcas S rzdrv B vss} {w 1.2u l 0.5u}
device nmos M24 800 400 {D rzdrv G rzrep S vss B vss} {w 0.6u l 0.5u}

# cascode bias
device pmos M27 1000 200 {D vcas G ibias S vdd B vdd} {w 10u l 1u ng 2}
device nmos M28 1000 400 {D vcas G vcas S vss B vss} {w 0.15u l 0.6u} {narrow diode, keeps the drivers 50 mV out of triode}

save
