source [file join [file dirname [info script]] schematic.tcl]

sheet ota
ports 0 760 {
    vdd inout vss inout inp in inn in outp out outn out
    cmctl in cmref out ibias inout x1p inout x1n inout trimcm inout
}

# rows and rails
set vdd 0
set top 110
set mid 270
set low 420
set bottom 570
set vss 690

# bias and load reference
heading 60 -40 {bias and load reference}
part pmos M1 100 $top {D ibias G ibias S vdd B vdd} {w 20u l 1u ng 4} -comment {bias diode, 5 um fingers on every mirror}
part pmos M8 300 $top {D nload G ibias S vdd B vdd} {w 5u l 1u}
part nmos M9 100 $bottom {D nload G nload S vss B vss} {w 10u l 2u}
route {40 180} x120
route M1.G y180
route M1.D y180
route {120 180} x280 M8.G
port ibias {40 180} left
route M8.D y480 x120 M9.D
route M9.G y520 x120
name_wire 220 480 nload

# cascode bias
heading 480 -40 {cascode bias}
part pmos M27 520 $top {D vcas G ibias S vdd B vdd} {w 10u l 1u ng 2}
part nmos M28 520 $bottom {D vcas G vcas S vss B vss} {w 0.15u l 0.6u} -comment {narrow diode, keeps the drivers 50 mV out of triode}
tag M27.G left
route M27.D M28.D
route M28.G y520 x540
name_wire 540 300 vcas

# rz replica
# M23 is one finger of rz at the current density of the driver, so ron*gm follows the
# finger count. M34 and M24 copy a slice of the cascode and the driver, so rzrep sits at x1.
heading 720 -40 {rz replica}
part pmos M22 760 $top {D vrz G ibias S vdd B vdd} {w 5u l 1u}
part nmos M23 760 $mid {D vrz G vrz S rzrep B vss} {w 2.4u l 2u}
part nmos M34 760 $low {D rzrep G vcas S rzdrv B vss} {w 1.2u l 0.5u} -text {115 -34}
part nmos M24 800 $bottom {D rzdrv G rzrep S vss B vss} {w 0.6u l 0.5u} -flip 1
tag M22.G left
route M22.D M23.D
route M23.G y220 x780
route M23.S M34.D
route {780 345} x860 y$bottom M24.G
route [list 540 $low] M34.G
route M34.S M24.D
name_wire 780 190 vrz
name_wire 820 345 rzrep
name_wire 780 495 rzdrv

# common-mode control
# M30 and M29 hold the drain of M5 at cmref, so M5 copies M7 at equal Vds. The tail then
# equals the loads at cmctl = cmref.
heading 960 -40 {common-mode control}
part pmos M6 1020 $top {D cmcas G ibias S vdd B vdd} {w 5u l 1u}
part nmos M29 1060 $low {D cmcas G cmcas S cmref B vss} {w 6u l 1u} -flip 1 -text {45 -50} -align left
part nmos M7 1020 $bottom {D cmref G cmref S vss B vss} {w 6u l 1u}
part pmos M4 1300 $top {D pctl G pctl S vdd B vdd} {w 5u l 1u} -flip 1
part nmos M30 1260 $low {D pctl G cmcas S cmsrc B vss} {w 12u l 1u ng 2}
part nmos M5 1260 $bottom {D cmsrc G cmctl S vss B vss} {w 12u l 1u ng 2}
tag M6.G left
route M6.D M29.D
route M29.G y370 x1040
route M29.S M7.D
route M7.G y520 x1040
route M29.G M30.G
route {1040 495} x980
port cmref {980 495} left
route M4.D M30.D
route M4.G y190 x1280
route M30.S M5.D
route M5.G x1190
port cmctl {1190 570} left
name_wire 1040 300 cmcas
name_wire 1280 300 pctl
name_wire 1280 495 cmsrc

# tail
heading 1440 -40 {first stage}
part pmos M3 1480 $top {D tail G pctl S vdd B vdd} {w 20u l 1u ng 4} -comment {controlled part}
part pmos M2 1740 $top {D tail G ibias S vdd B vdd} {w 5u l 1u} -comment {fixed part of the tail}
route M4.G M3.G
tag M2.G left
route M3.D y200 x2280
route M2.D y200
name_wire 2180 200 tail

# input pair
part pmos M10 1560 $mid {D x1p G inp S tail B tail} {w 25u l 1u} -comment {long pair for offset and flicker} -note {28 52}
part pmos M13 1760 $mid {D x1p G inp S tail B tail} {w 25u l 1u} -comment {each side split for common centroid} -note {28 52}
part pmos M11 2060 $mid {D x1n G inn S tail B tail} {w 25u l 1u}
part pmos M12 2260 $mid {D x1n G inn S tail B tail} {w 25u l 1u}
foreach device {M10 M13 M11 M12} {
    route $device.S y200
}
route M10.G x1460
port inp {1460 270} left
route M11.G x1980
port inn {1980 270} left
tag M13.G left 12
tag M12.G left 12

# first-stage loads
part nmos M14 1560 $bottom {D x1p G nload S vss B vss} {w 40u l 2u ng 4}
part nmos M15 2260 $bottom {D x1n G nload S vss B vss} {w 40u l 2u ng 4}
tag M14.G left 12
tag M15.G left 12

# trim dac common-mode sink
part nmos M32 1800 $bottom {D x1p G trimcm S vss B vss} {w 2u l 4u} -flip 1
part nmos M31 1900 $bottom {D trimcm G trimcm S vss B vss} {w 4u l 4u ng 2} -comment {fed by the trim dac copy on icm} -note {35 -142}
part nmos M33 2060 $bottom {D x1n G trimcm S vss B vss} {w 2u l 4u}
route M32.G M31.G
route M31.G y510 x1920
route M31.D y470
port trimcm {1920 470} right
route {1920 510} x2040 M33.G

# first-stage outputs
foreach device {M10 M13 M14 M32 M11 M12 M33 M15} {
    route $device.D y360
}
route {1520 360} x1780
route {2030 360} x2280
port x1p {1520 360} left
port x1n {2030 360} left

# second stage
# each output column carries its compensation on the left
heading 2440 -40 {second stage and compensation}
set x 2700
foreach {x1 out z d source cascode driver nulling cap notes} {
    x1p outp zp dp M16 M25 M17 M20 C1 {{triode, ron near 2/gm of the driver} {cc for 16 MHz with the integrator}}
    x1n outn zn dn M18 M26 M19 M21 C2 {{} {}}
} {
    lassign $notes nulling_note cap_note
    set column [expr {$x + 20}]
    set chain [expr {$mid + 20}]
    part nmos $nulling [expr {$x - 170}] $mid [list D $z G vrz S $x1 B vss] {w 19.2u l 2u ng 8} \
        -rot 1 -text {-15 -80} -align right -comment $nulling_note
    part cap $cap [expr {$x - 70}] $chain [list c0 $z c1 $out] {w 31.6u l 31.6u} \
        -rot 3 -text {-30 -110} -comment $cap_note
    part pmos $source $x $top [list D $out G ibias S vdd B vdd] {w 100u l 1u ng 20}
    part nmos $cascode $x $low [list D $out G vcas S $d B vss] {w 24u l 0.5u ng 8}
    part nmos $driver $x $bottom [list D $d G $x1 S vss B vss] {w 12u l 0.5u ng 8}
    tag $nulling.G up
    tag $source.G left
    tag $cascode.G left
    route $nulling.S x[expr {$x - 230}] y$bottom $driver.G
    route [list [expr {$x - 230}] $chain] x[expr {$x - 255}]
    label [expr {$x - 255}] $chain $x1 left
    route $nulling.D $cap.c0
    route $cap.c1 x$column
    route $source.D $cascode.D
    route $cascode.S $driver.D
    route [list $column $chain] x[expr {$x + 80}]
    port $out [list [expr {$x + 80}] $chain] right
    name_wire [expr {$x - 120}] $chain $z
    name_wire $column 495 $d
    incr x 460
}

# rails
set right [expr {$x - 300}]
rail vdd $vdd 40 $right
rail vss $vss 40 $right
foreach device {M1 M8 M27 M22 M6 M4 M3 M2 M16 M18} {
    route $device.S y$vdd
}
foreach device {M9 M28 M24 M7 M5 M14 M32 M31 M33 M15 M17 M19} {
    route $device.S y$vss
}

save
