source [file join [file dirname [info script]] schematic.tcl]

proc tgate {number x y a b clock clockb {comment ""} {wn 0.5u} {wp 1u} {fingers 1}} {
    device nmos M${number}a $x $y [list D $a G $clock S $b B vss] [list w $wn l 0.13u ng $fingers] $comment
    device pmos M${number}b $x [expr {$y + 150}] [list D $b G $clockb S $a B vdd] [list w $wp l 0.13u ng [expr {2 * $fingers}]]
}

sheet cmfb
pins -600 -400 {
    vdd inout vss inout outp inout outn inout cmctl out cmref in vcmo in
    p1 in p1b in p2 in p2b in
}

# sense capacitors
# They stay on the outputs in reset too, so the common-mode loop holds the outputs at vcmo
# while the clocks refresh them.
device cap C1 0 -400 {c0 cmctl c1 outp} {w 7.07u l 7.07u} {cr}
device cap C2 200 -400 {c0 cmctl c1 outn} {w 7.07u l 7.07u}
device cap C3 400 -400 {c0 sharep c1 swingp} {w 10u l 10u} {cs, twice cr}
device cap C4 600 -400 {c0 sharen c1 swingn} {w 10u l 10u}
device cap C5 800 -400 {c0 cmctl c1 vss} {w 14.1u l 14.1u} {with cr, divides the common-mode loop gain for phase margin}

# refresh in phase 1
tgate 1 0 -100 swingp vcmo p1 p1b {small switches, cmfb is not speed critical}
tgate 2 250 -100 sharep cmref p1 p1b
tgate 3 500 -100 swingn vcmo p1 p1b
tgate 4 750 -100 sharen cmref p1 p1b

# share in phase 2
tgate 5 1000 -100 swingp outp p2 p2b
tgate 6 1250 -100 sharep cmctl p2 p2b
tgate 7 0 250 swingn outn p2 p2b
tgate 8 250 250 sharen cmctl p2 p2b

save
