source [file join [file dirname [info script]] schematic.tcl]

sheet refgen
pins -400 -200 {vrefp in vrefn in vcmo out vcmi out vss inout}

# ladder
set taps {vrefp tap1 tap2 tap3 vcmo tap5 tap6 vcmi vrefn}
for {set i 0} {$i < 8} {incr i} {
    set nets [list P [lindex $taps $i] M [lindex $taps $i+1]]
    device res R[expr {$i + 1}] 0 [expr {-350 + 100 * $i}] $nets {w 1u l 43u}
}
text 40 -390 {eight equal units of 11 k, ladder near 9 uA}

wires 150 -450 {tap1 3f tap2 3f tap3 3f tap5 3f tap6 3f}

# decoupling arrays
for {set i 0} {$i < 8} {incr i} {
    device cap C[expr {$i + 1}] [expr {200 + 100 * $i}] -250 {c0 vcmi c1 vss} {w 40u l 40u}
}
text 200 -310 {19 pF, top plates of both integrators precharge from vcmi}

for {set i 0} {$i < 4} {incr i} {
    device cap C[expr {$i + 9}] [expr {200 + 100 * $i}] -50 {c0 vcmo c1 vss} {w 40u l 40u}
}
text 200 -110 {10 pF for bottom plates and cmfb}

for {set i 0} {$i < 4} {incr i} {
    device cap C[expr {$i + 13}] [expr {600 + 100 * $i}] -50 {c0 vrefp c1 vss} {w 40u l 40u}
    device cap C[expr {$i + 17}] [expr {600 + 100 * $i}] 150 {c0 vrefn c1 vss} {w 40u l 40u}
}
text 600 -110 {10 pF a reference, damps the bond wire at each switch edge}

save
