source [file join [file dirname [info script]] schematic.tcl]

sheet trim_dac
pins -1900 -800 {
    vdd inout vss inout t0 in t1 in t2 in t3 in t4 in t5 in
    ia out ib out vcmi in ibias inout icm out
}

# reference current from vcmi
device pmos M1 -1500 -700 {D ibias G ibias S vdd B vdd} {w 4u l 2u} {diode for the 2 uA bias sink}
device pmos M2 -1100 -700 {D tail G ibias S vdd B vdd} {w 4u l 2u} {tail copies ibias 1:1}
device pmos M3 -1500 -550 {D nd G vcmi S tail B tail} {w 8u l 4u} {w/l 2, bulk on tail, for 1.08 V}
device pmos M4 -1100 -550 {D ampout G vr S tail B tail} {w 8u l 4u}
device nmos M5 -1500 -400 {D nd G nd S vss B vss} {w 1u l 8u} {long l for gain and offset}
device nmos M6 -1100 -400 {D ampout G nd S vss B vss} {w 1u l 8u}
device pmos M8 -700 -700 {D vbp G vbp S vdd B vdd} {w 32u l 6u ng 32} {32 unit fingers, iu = iref/32}
device nmos M7 -700 -550 {D vbp G ampout S vr B vss} {w 20u l 1u ng 4} {wide for low vgs, keeps m4 saturated}
# 299u drawn as 13 legs of 23u, each with its own heads
for {set k 1} {$k <= 13} {incr k} {
    set top [expr {$k == 1 ? "vr" : "vr[expr {$k - 1}]"}]
    set bottom [expr {$k == 13 ? "vss" : "vr$k"}]
    set comment [expr {$k == 1 ? "iref = vcmi/r near 2 uA, lsb near 0.57 mV" : ""}]
    device res R$k [expr {-1800 + 80 * ($k - 1)}] -60 [list P $top M $bottom] {w 0.5u l 23u} $comment
}
text -1760 -75 {total length sets iu}
device cap C1 -300 -400 {c0 ampout c1 vss} {w 18u l 18u} {0.5 pF dominant pole}

# binary-weighted units
for {set i 0} {$i < 6} {incr i} {
    set x [expr {100 + 300 * $i}]
    set xd [expr {$x + 120}]
    set n [expr {2 ** $i}]
    set m [expr {9 + 7 * $i}]
    device pmos M$m $x -700 [list D com$i G vbp S vdd B vdd] [list w ${n}u l 6u ng $n]
    device pmos M[incr m] $x -550 [list D ia G tb$i S com$i B vdd] [list w ${n}u l 0.5u ng $n]
    device pmos M[incr m] $xd -550 [list D ib G td$i S com$i B vdd] [list w ${n}u l 0.5u ng $n]
    device pmos M[incr m] $x -350 [list D tb$i G t$i S vdd B vdd] {w 1u l 0.13u}
    device nmos M[incr m] $x -250 [list D tb$i G t$i S vss B vss] {w 0.5u l 0.13u}
    device pmos M[incr m] $xd -350 [list D td$i G tb$i S vdd B vdd] {w 1u l 0.13u}
    device nmos M[incr m] $xd -250 [list D td$i G tb$i S vss B vss] {w 0.5u l 0.13u}
}
text 140 -760 {unit 1u/6u a finger, long l for matching}
text 140 -610 {one finger a unit, same com voltage in every bit}
text 140 -190 {minimum inverters}

# constant copy of the 63 units for the op-amp's trimcm diode
device pmos M51 1900 -700 {D comcm G vbp S vdd B vdd} {w 63u l 6u ng 63} {ota1 sinks this back out of x1p and x1n}
device pmos M52 1900 -550 {D icm G vss S comcm B vdd} {w 63u l 0.5u ng 63} {always on, so comcm sits where com0 to com5 do}

save
