source [file join [file dirname [info script]] schematic.tcl]

sheet bias
pins -600 -200 {vdd inout vss inout ib1 inout ib2 inout ibt inout}

# beta multiplier
device pmos M1 0 -200 {D pbias G pbias S vdd B vdd} {w 8u l 2u} {long l for mirror accuracy}
device pmos M2 200 -200 {D nbias G pbias S vdd B vdd} {w 8u l 2u}
device nmos M3 0 0 {D pbias G nbias S degen B vss} {w 16.0u l 2u ng 4} {4x the diode, k = 4}
device nmos M4 200 0 {D nbias G nbias S vss B vss} {w 4u l 2u} {unit diode, 2 uA}
# 85u drawn as 5 legs of 17u, each with its own heads
for {set k 1} {$k <= 5} {incr k} {
    set top [expr {$k == 1 ? "degen" : "degen[expr {$k - 1}]"}]
    set bottom [expr {$k == 5 ? "vss" : "degen$k"}]
    set comment [expr {$k == 1 ? "sets gm of the unit to about 1/r" : ""}]
    device res R$k [expr {80 * ($k - 1)}] 200 [list P $top M $bottom] {w 0.5u l 17u} $comment
}

# start-up
device pmos M5 400 -200 {D start G vss S vdd B vdd} {w 0.3u l 20u} {weak pull-up, under 0.5 uA}
device nmos M6 400 0 {D start G nbias S vss B vss} {w 8u l 2u} {2x the unit, pulls start low once running}
device nmos M7 600 -100 {D pbias G start S nbias B vss} {w 1u l 0.5u} {kicks current through both diodes}

# outputs
device nmos M8 800 0 {D ib1 G nbias S vss B vss} {w 20.0u l 2u ng 5} {5x the unit, 10 uA}
device nmos M9 1000 0 {D ib2 G nbias S vss B vss} {w 12.0u l 2u ng 3} {3x the unit, 6 uA}
device nmos M10 1200 0 {D ibt G nbias S vss B vss} {w 4u l 2u} {unit, 2 uA}

save
