namespace eval ota_layout {
    variable dev {}
    variable units {}
    variable snap {}
}

# fresh cell, drawn in microns on the internal grid
if {[lsearch -exact [cellname list allcells] ota] >= 0} {
    cellname delete ota
}
load ota
set ota_layout::units [units]
set ota_layout::snap [snap]
units microns
snap internal

# drawing helpers, removed at the end of the script
proc ota_layout::fmt {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc ota_layout::rect {layer x1 y1 x2 y2} {
    box [fmt [expr {min($x1, $x2)}]] [fmt [expr {min($y1, $y2)}]] \
        [fmt [expr {max($x1, $x2)}]] [fmt [expr {max($y1, $y2)}]]
    paint $layer
}

proc ota_layout::line {layer x1 y1 x2 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# via stack between two metals at one point, with 0.4 um pads
proc ota_layout::stack {x y bottom top} {
    for {set level $bottom} {$level <= $top} {incr level} {
        rect m$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        if {$level < $top} {
            rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        }
    }
}

# vertical metal4 lane between two points on lower metals
proc ota_layout::lane {x y1 bottom1 y2 bottom2} {
    stack $x $y1 $bottom1 4
    stack $x $y2 $bottom2 4
    line m4 $x $y1 $x $y2
}

# cell of a generated instance, which is then removed
proc ota_layout::generated {name} {
    select cell $name
    set cell [lindex [lindex [lindex [what -list] 2] 0] 1]
    delete
    return $cell
}

# A transistor from the kit's generator, placed with its own origin at (x, y).
# Gates are joined on one side (side 1 on top, -1 at the bottom); drains get a
# metal2 strap beyond the gate bar and sources one on the other side.
proc ota_layout::mos {name type w l nf x y side} {
    variable dev
    set top [expr {$side > 0 ? 1 : 0}]
    box 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf \
        conn_gates 1 topc $top botc [expr {1 - $top}] viagate 0
    set cell [generated $name]
    box $x $y $x $y
    getcell $cell child 0 0 parent [fmt $x] [fmt $y]

    set pitch [expr {$l + 0.38}]
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [expr {$x + ($i - $nf / 2.0) * $pitch}]
    }
    set center [expr {$y - 0.095 * $side}]
    set bottom [expr {$center - $w / 2.0}]
    set top [expr {$center + $w / 2.0}]
    if {$side > 0} {
        set bar [expr {$top + 0.22}]
        set drain [expr {$top + 0.8}]
        set source [expr {$bottom - 0.45}]
    } else {
        set bar [expr {$bottom - 0.22}]
        set drain [expr {$bottom - 0.8}]
        set source [expr {$top + 0.45}]
    }
    dict set dev $name [dict create strips $strips bottom $bottom top $top \
        bar $bar drain $drain source $source side $side]
}

proc ota_layout::get {name key} {
    variable dev
    return [dict get $dev $name $key]
}

proc ota_layout::strip {name index} {
    return [lindex [get $name strips] $index]
}

# strap from x1 to x2 over every other strip, by default the outer ones
# (first 0 takes the drain strips, first 1 the source strips)
proc ota_layout::strap {name first terminal x1 x2} {
    set strips [get $name strips]
    set y [get $name $terminal]
    set middle [expr {([get $name bottom] + [get $name top]) / 2.0}]
    for {set i $first} {$i < [llength $strips]} {incr i 2} {
        set x [lindex $strips $i]
        rect m2 [expr {$x - 0.1}] $middle [expr {$x + 0.1}] $y
    }
    if {$x1 eq {}} {set x1 [lindex $strips $first]}
    if {$x2 eq {}} {set x2 [lindex $strips end-[expr {([llength $strips] - 1 - $first) % 2}]]}
    line m2 $x1 $y $x2 $y
}

proc ota_layout::drain_strap {name {x1 {}} {x2 {}}} {
    strap $name 0 drain $x1 $x2
}

proc ota_layout::source_strap {name {x1 {}} {x2 {}}} {
    strap $name 1 source $x1 $x2
}

# gate bar extended to x with a metal1 to metal2 pad there
proc ota_layout::gate {name x} {
    set y [get $name bar]
    set strips [get $name strips]
    set x1 [expr {min($x, [lindex $strips 0])}]
    set x2 [expr {max($x, [lindex $strips end])}]
    rect m1 $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
    stack $x $y 1 2
}

# gate pad joined to the drain strap
proc ota_layout::diode {name x} {
    line m2 $x [get $name bar] $x [get $name drain]
}

# gate bar joined across to x without a pad
proc ota_layout::bar {name x} {
    set y [get $name bar]
    set strips [get $name strips]
    rect m1 [expr {min($x, [lindex $strips 0])}] [expr {$y - 0.08}] \
        [expr {max($x, [lindex $strips end])}] [expr {$y + 0.08}]
}

# substrate tie strip (psd) or well tie strip (nsd) with its metal1
proc ota_layout::tie {kind x1 x2 y} {
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    set diffusion [expr {$kind eq "p" ? "psd" : "nsd"}]
    rect $diffusion [expr {$x1 - 0.07}] [expr {$y - 0.22}] [expr {$x2 + 0.07}] [expr {$y + 0.22}]
    rect $contact $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    rect m1 [expr {$x1 - 0.05}] [expr {$y - 0.15}] [expr {$x2 + 0.05}] [expr {$y + 0.15}]
}

# source strap joined to the tie strip beside it
proc ota_layout::tied {name x1 x2} {
    set y [get $name source]
    rect m1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect via1 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
}

proc ota_layout::pin {name layer x1 y1 x2 y2 class} {
    box [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
    label $name c $layer
    port make
    port class $class
    port use [expr {$name in {vdd vss} ? ($name eq "vdd" ? "power" : "ground") : "signal"}]
}

namespace eval ota_layout {
    set left -52.0
    set right 52.0

    # vdd row: second-stage sources and the bias mirrors
    set p1 88.0
    mos M16 pmos 5 1 20 -34.15 [expr {$p1 + 2.5 - 0.095}] -1
    set middle {M27 2 M22 1 M8 1 M1 4 M2 1 M3 4 M4 1 M6 1}
    set x -17.35
    foreach {name nf} $middle {
        set span [expr {$nf * 1.38}]
        mos $name pmos 5 1 $nf [expr {$x + $span / 2.0}] [expr {$p1 + 2.5 - 0.095}] -1
        set x [expr {$x + $span + 2.0}]
    }
    mos M18 pmos 5 1 20 34.15 [expr {$p1 + 2.5 - 0.095}] -1

    # input pair with dummies, common centroid
    set p2 74.0
    set pair {DL 2 M10 4 M11 4 M12 4 M13 4 DR 2}
    set x -18.8
    foreach {name nf} $pair {
        set span [expr {$nf * 1.38}]
        mos $name pmos 6.25 1 $nf [expr {$x + $span / 2.0}] [expr {$p2 + 3.125 - 0.095}] -1
        set x [expr {$x + $span + 2.0}]
    }

    # cascodes beside the pair
    mos M25 nmos 3 0.5 8 -27.52 [expr {$p2 + 1.5 + 0.095}] 1
    mos M26 nmos 3 0.5 8 27.52 [expr {$p2 + 1.5 + 0.095}] 1

    # first-stage loads, load reference and drivers
    set n1 58.0
    mos M9 nmos 10 2 1 -15.71 [expr {$n1 + 5 + 0.095}] 1
    mos M14a nmos 10 2 2 -10.14 [expr {$n1 + 5 + 0.095}] 1
    mos M15a nmos 10 2 2 -3.38 [expr {$n1 + 5 + 0.095}] 1
    mos M15b nmos 10 2 2 3.38 [expr {$n1 + 5 + 0.095}] 1
    mos M14b nmos 10 2 2 10.14 [expr {$n1 + 5 + 0.095}] 1
    mos M17 nmos 1.5 0.5 8 -27.52 [expr {$n1 + 0.75 + 0.095}] 1
    mos M19 nmos 1.5 0.5 8 27.52 [expr {$n1 + 0.75 + 0.095}] 1

    # trim sink, common-mode control, cascode bias and rz replica driver
    set n3 48.5
    mos M32 nmos 2 4 1 -37.81 [expr {$n3 + 1 + 0.095}] 1
    mos M31 nmos 2 4 2 -29.24 [expr {$n3 + 1 + 0.095}] 1
    mos M33 nmos 2 4 1 -20.67 [expr {$n3 + 1 + 0.095}] 1
    mos M34 nmos 1.2 0.5 1 -5.56 [expr {$n3 + 0.6 + 0.095}] 1
    mos M24 nmos 0.6 0.5 1 -2.56 [expr {$n3 + 0.3 + 0.095}] 1
    mos M7 nmos 6 1 1 8.69 [expr {$n3 + 3 + 0.095}] 1
    mos M29 nmos 6 1 1 12.07 [expr {$n3 + 3 + 0.095}] 1
    mos M5 nmos 6 1 2 16.14 [expr {$n3 + 3 + 0.095}] 1
    mos M30 nmos 6 1 2 20.9 [expr {$n3 + 3 + 0.095}] 1

    # narrow cascode bias diode, a dogbone with its gate contact drawn here
    box 0 0 0 0
    magic::gencell sg13g2::sg13_lv_nmos M28 w 0.15 l 0.6 nf 1 topc 0 botc 0 viagate 0
    set m28 [generated M28]
    set m28x -10.0
    set m28y [expr {$n3 + 0.4}]
    box 0 0 0 0
    getcell $m28 child 0 0 parent [fmt $m28x] [fmt $m28y]

    # nulling resistors beside their replica
    set n2 41.0
    mos M20 nmos 2.4 2 8 -13.21 [expr {$n2 + 1.2 + 0.095}] 1
    mos M23 nmos 2.4 2 1 0 [expr {$n2 + 1.2 + 0.095}] 1
    mos M21 nmos 2.4 2 8 13.21 [expr {$n2 + 1.2 + 0.095}] 1

    # compensation capacitors
    foreach {name x} {C1 -20.2 C2 20.2} {
        box 0 0 0 0
        magic::gencell sg13g2::cap_cmim $name w 31.6 l 31.6 wmax 31.6 lmax 31.6
        set cap [generated $name]
        box 0 0 0 0
        getcell $cap child 0 0 parent [fmt $x] 20.2
    }
}

# wiring
namespace eval ota_layout {

    # vdd rail with the well tie of the vdd row
    set top [get M16 top]
    rect nwell [expr {$left + 1.5}] [expr {$p1 - 0.7}] [expr {$right - 1.5}] [expr {$top + 3.0}]
    tie n [expr {$left + 2.5}] [expr {$right - 2.5}] [expr {$top + 1.2}]
    rect m1 [expr {$left + 2.45}] [expr {$top + 0.25}] [expr {$right - 2.45}] [expr {$top + 1.35}]
    rect via1 [expr {$left + 2.5}] [expr {$top + 0.35}] [expr {$right - 2.5}] [expr {$top + 0.55}]
    rect m2 $left [expr {$top + 0.3}] $right [expr {$top + 3.3}]
    rect m3 $left [expr {$top + 0.3}] $right [expr {$top + 3.3}]
    rect via2 [expr {$left + 0.3}] [expr {$top + 1.0}] [expr {$right - 0.3}] [expr {$top + 3.0}]
    set vddtop [expr {$top + 3.3}]
    foreach name {M16 M27 M22 M8 M1 M2 M3 M4 M6 M18} {
        source_strap $name
    }

    # vdd row gates: ibias on every device but M3 and M4 (pctl)
    bar M16 [strip M27 0]
    bar M27 [strip M22 0]
    bar M22 [strip M8 0]
    bar M8 [strip M1 0]
    bar M1 [strip M2 end]
    set ibias_pad [expr {[strip M1 0] - 0.65}]
    gate M1 $ibias_pad
    drain_strap M1 [expr {$ibias_pad - 0.15}] {}
    diode M1 $ibias_pad
    gate M16 [expr {[strip M16 0] - 0.65}]
    stack [expr {[strip M16 0] - 0.65}] [get M16 bar] 2 3
    line m3 [expr {$left + 0.15}] [get M16 bar] [expr {[strip M16 0] - 0.65}] [get M16 bar]
    set ibias_right [expr {[strip M6 0] - 0.65}]
    bar M6 [strip M18 0]
    gate M6 $ibias_right
    stack $ibias_pad [get M1 bar] 2 3
    stack $ibias_right [get M6 bar] 2 3
    set jumper [expr {[get M1 bar] + 0.6}]
    line m3 $ibias_pad [get M1 bar] $ibias_pad $jumper
    line m3 $ibias_right [get M6 bar] $ibias_right $jumper
    line m3 $ibias_pad $jumper $ibias_right $jumper
    bar M3 [strip M4 0]
    set pctl_pad [expr {[strip M4 end] + 0.65}]
    gate M4 $pctl_pad
    drain_strap M4 {} [expr {$pctl_pad + 0.15}]
    diode M4 $pctl_pad

    # vdd row drains
    drain_strap M16
    drain_strap M18
    drain_strap M27
    drain_strap M22
    drain_strap M8
    drain_strap M2 {} [strip M3 0]
    drain_strap M3
    drain_strap M6 {} [expr {[strip M6 0] + 0.6}]

    # pair well and its tie to the tail
    set top [get M10 top]
    rect nwell -20.5 [expr {$p2 - 0.5}] 20.5 [expr {$top + 1.9}]
    tie n -19.6 19.6 [expr {$top + 1.2}]
    rect m1 -19.65 [expr {$top + 0.25}] 19.65 [expr {$top + 1.35}]
    rect via1 -19.6 [expr {$top + 0.35}] 19.6 [expr {$top + 0.55}]
    foreach name {DL M10 M11 M12 M13 DR} {
        source_strap $name
    }
    set tail [get M10 source]
    line m2 -19.6 $tail 19.6 $tail

    # dummies: drain, gate and source on the tail
    foreach {name pad} [list DL [expr {[strip DL 0] - 0.65}] DR [expr {[strip DR end] + 0.65}]] {
        gate $name $pad
        line m2 $pad [get $name bar] $pad $tail
        foreach i {0 2} {
            set x [strip $name $i]
            rect m2 [expr {$x - 0.1}] [get $name bottom] [expr {$x + 0.1}] $tail
        }
    }

    # pair gates and drains
    set m10_pad [expr {[strip M10 0] - 0.65}]
    set m13_pad [expr {[strip M13 end] + 0.65}]
    gate M10 $m10_pad
    gate M13 $m13_pad
    bar M11 [strip M12 0]
    gate M12 0
    drain_strap M10
    drain_strap M11 {} [strip M12 0]
    drain_strap M12
    drain_strap M13

    # channel below the pair: x1p, x1n, inp and inn to the left edge
    set bus_x1p 69.5
    set bus_x1n 70.3
    set bus_inp 71.1
    set bus_inn 71.9
    line m3 [expr {$left + 0.15}] $bus_x1p [strip M13 2] $bus_x1p
    line m3 [expr {$left + 0.15}] $bus_x1n 31.69 $bus_x1n
    line m3 [expr {$left + 0.15}] $bus_inp $m13_pad $bus_inp
    line m3 [expr {$left + 0.15}] $bus_inn 0 $bus_inn
    set drain_y [get M10 drain]
    lane [strip M10 2] $drain_y 2 $bus_x1p 3
    lane [strip M13 2] $drain_y 2 $bus_x1p 3
    lane [strip M11 2] $drain_y 2 $bus_x1n 3
    lane $m10_pad [get M10 bar] 2 $bus_inp 3
    lane $m13_pad [get M13 bar] 2 $bus_inp 3
    lane 0 [get M12 bar] 2 $bus_inn 3

    # tail from M2 and M3
    lane 4.0 [get M2 drain] 2 $tail 2

    # cascodes: drains on outp and outn, sources on dp and dn, gates on vcas
    foreach {name pad} [list M25 [expr {[strip M25 end] + 0.65}] M26 [expr {[strip M26 0] - 0.65}]] {
        drain_strap $name
        source_strap $name
        gate $name $pad
    }
    set vcas_y [get M25 bar]
    stack [expr {[strip M25 end] + 0.65}] $vcas_y 2 3
    stack [expr {[strip M26 0] - 0.65}] $vcas_y 2 3
    line m3 [expr {[strip M25 end] + 0.65}] $vcas_y [expr {[strip M26 0] - 0.65}] $vcas_y

    # ties of the cascodes, joined to the first-stage row tie
    foreach {name x} {M25 -25.0 M26 25.0} {
        set y [expr {[get $name bottom] - 1.2}]
        tie p [expr {[strip $name 0] - 0.3}] [expr {[strip $name end] + 0.3}] $y
        lane $x $y 1 [expr {$n1 - 1.2}] 1
    }

    # outputs down to the second-stage sources
    foreach {name x} {M16 -27.5 M18 27.5} {
        lane $x [get $name drain] 2 [get M25 drain] 2
    }
    set outp_y 83.0
    set outn_y 83.8
    stack -27.5 $outp_y 3 4
    stack 27.5 $outn_y 3 4
    line m3 -27.5 $outp_y [expr {$right - 0.15}] $outp_y
    line m3 27.5 $outn_y [expr {$right - 0.15}] $outn_y

    # vcas from M27
    set vcas_x -16.0
    set vcas_low [expr {$n3 + 3.3}]
    lane $vcas_x [get M27 drain] 2 $vcas_y 3
    lane $vcas_x $vcas_y 3 $vcas_low 3

    # first-stage row
    set y [expr {$n1 - 1.2}]
    tie p -32.0 32.0 $y
    rect m1 -32.0 $y 32.0 [expr {$n1 - 0.25}]
    foreach name {M17 M9 M14a M15a M15b M14b M19} {
        source_strap $name
        tied $name [expr {[strip $name 1] - 0.1}] [expr {[strip $name end-[expr {[llength [get $name strips]] % 2}]] + 0.1}]
    }
    bar M9 [strip M14a 0]
    bar M14a [strip M15a 0]
    bar M15a [strip M15b 0]
    bar M15b [strip M14b 0]
    set nload_pad [expr {[strip M14a 0] - 1.0}]
    gate M9 $nload_pad
    drain_strap M9 {} [expr {$nload_pad + 0.15}]
    diode M9 $nload_pad
    drain_strap M14a
    drain_strap M15a {} [strip M15b 0]
    drain_strap M15b
    drain_strap M14b
    foreach {x bus} [list [strip M14a 1] $bus_x1p [strip M14b 1] $bus_x1p -2.0 $bus_x1n] {
        line m2 $x [get M14a drain] $x $bus
        stack $x $bus 2 3
    }

    # nload from M8
    set nload_y 72.6
    lane [strip M8 0] [get M8 drain] 2 $nload_y 3
    line m3 [strip M8 0] $nload_y $nload_pad $nload_y
    lane $nload_pad $nload_y 3 [get M9 bar] 2

    # drivers
    foreach {name pad bus dp cascode} [list M17 [expr {[strip M17 0] - 0.65}] $bus_x1p -29.5 M25 \
                                          M19 [expr {[strip M19 end] + 0.65}] $bus_x1n 29.5 M26] {
        gate $name $pad
        lane $pad [get $name bar] 2 $bus 3
        drain_strap $name
        lane $dp [get $name drain] 2 [get $cascode source] 2
    }

    # trim sink
    set y [expr {$n3 - 1.2}]
    tie p -41.5 24.0 $y
    rect m1 -41.5 $y 24.0 [expr {$n3 - 0.25}]
    foreach name {M32 M31 M33} {
        source_strap $name
        tied $name [expr {[strip $name 1] - 0.1}] [expr {[strip $name 1] + 0.1}]
    }
    bar M32 [strip M31 0]
    bar M31 [strip M33 0]
    set trim_pad [expr {[strip M32 0] - 1.0}]
    gate M32 $trim_pad
    stack $trim_pad [get M32 bar] 2 3
    line m3 [expr {$left + 0.15}] [get M32 bar] $trim_pad [get M32 bar]
    set diode_pad [expr {[strip M31 0] - 1.0}]
    gate M31 $diode_pad
    drain_strap M31 [expr {$diode_pad - 0.15}] {}
    diode M31 $diode_pad
    drain_strap M32
    drain_strap M33
    lane [strip M32 0] [get M32 drain] 2 $bus_x1p 3
    lane [strip M33 0] [get M33 drain] 2 $bus_x1n 3

    # replica driver M24 under the cascode slice M34
    source_strap M24
    tied M24 [expr {[strip M24 1] - 0.1}] [expr {[strip M24 1] + 0.1}]
    source_strap M34 {} -3.85
    line m2 -4.0 [get M34 source] -4.0 [get M24 drain]
    drain_strap M24 -4.15 {}
    drain_strap M34 {} -4.8
    set m34_pad [expr {[strip M34 0] - 0.65}]
    gate M34 $m34_pad
    set m24_pad [expr {[strip M24 end] + 0.65}]
    gate M24 $m24_pad
    set rzrep_y [get M34 drain]
    stack -5.0 $rzrep_y 2 3
    stack $m24_pad [get M24 bar] 2 3
    line m3 -5.0 $rzrep_y $m24_pad $rzrep_y
    line m3 $m24_pad [get M24 bar] $m24_pad $rzrep_y

    # M28: diode on vcas, source tied
    set gate_y [expr {$m28y + 1.1}]
    rect poly [expr {$m28x - 0.3}] [expr {$m28y + 0.2}] [expr {$m28x + 0.3}] [expr {$m28y + 1.0}]
    rect polycont [expr {$m28x - 0.08}] [expr {$m28y + 0.72}] [expr {$m28x + 0.08}] [expr {$m28y + 0.88}]
    rect m1 [expr {$m28x - 0.15}] [expr {$m28y + 0.67}] [expr {$m28x + 0.15}] [expr {$gate_y + 0.2}]
    foreach side {-1 1} {
        rect m1 [expr {$m28x + 0.37 * $side}] [expr {$m28y - 0.105}] \
            [expr {$m28x + 0.67 * $side}] [expr {$m28y + 0.35}]
    }
    stack $m28x $gate_y 1 3
    rect m2 [expr {$m28x - 0.62}] [expr {$m28y - 0.145}] [expr {$m28x - 0.42}] [expr {$gate_y + 0.2}]
    rect m2 [expr {$m28x - 0.62}] [expr {$gate_y - 0.2}] $m28x [expr {$gate_y + 0.2}]
    set strap [expr {$n3 - 0.45}]
    rect m2 [expr {$m28x + 0.42}] [expr {$strap - 0.15}] [expr {$m28x + 0.62}] [expr {$m28y + 0.145}]
    rect m1 [expr {$m28x + 0.32}] [expr {$strap - 0.2}] [expr {$m28x + 0.72}] [expr {$strap + 0.2}]
    rect via1 [expr {$m28x + 0.42}] [expr {$strap - 0.1}] [expr {$m28x + 0.62}] [expr {$strap + 0.1}]
    rect m2 [expr {$m28x + 0.32}] [expr {$strap - 0.15}] [expr {$m28x + 0.72}] [expr {$strap + 0.15}]

    # vcas into M34 and M28
    stack $m34_pad [get M34 bar] 2 3
    line m3 $m34_pad [get M34 bar] $m34_pad $vcas_low
    line m3 $m28x $gate_y $m28x $vcas_low
    line m3 $vcas_x $vcas_low $m34_pad $vcas_low

    # common-mode control
    foreach name {M7 M5} {
        source_strap $name
        tied $name [expr {[strip $name 1] - 0.1}] [expr {[strip $name 1] + 0.1}]
    }
    source_strap M29 10.25 {}
    source_strap M30 18.37 {}
    set m7_pad [expr {[strip M7 0] - 0.65}]
    gate M7 $m7_pad
    drain_strap M7 [expr {$m7_pad - 0.15}] 10.55
    diode M7 $m7_pad
    line m2 10.4 [get M29 source] 10.4 [get M7 drain]
    set m29_pad [expr {[strip M29 end] + 0.65}]
    gate M29 $m29_pad
    drain_strap M29 {} [expr {$m29_pad + 0.15}]
    diode M29 $m29_pad
    set m5_pad [expr {[strip M5 0] - 0.65}]
    gate M5 $m5_pad
    drain_strap M5 {} 18.67
    line m2 18.52 [get M30 source] 18.52 [get M5 drain]
    set m30_pad [expr {[strip M30 end] + 0.65}]
    gate M30 $m30_pad
    drain_strap M30

    # cmref and cmctl to the right edge
    set cmref_y 53.5
    set cmctl_y 52.7
    stack $m7_pad [get M7 bar] 2 3
    line m3 $m7_pad [get M7 bar] $m7_pad $cmref_y
    line m3 $m7_pad $cmref_y [expr {$right - 0.15}] $cmref_y
    lane $m5_pad [get M5 bar] 2 $cmctl_y 3
    line m3 $m5_pad $cmctl_y [expr {$right - 0.15}] $cmctl_y

    # cmcas from M6 into M29 and M30
    set cmcas_y 56.3
    stack $m29_pad [get M29 bar] 2 3
    stack $m30_pad [get M30 bar] 2 3
    line m3 $m29_pad [get M29 bar] $m29_pad $cmcas_y
    line m3 $m30_pad [get M30 bar] $m30_pad $cmcas_y
    line m3 $m29_pad $cmcas_y $m30_pad $cmcas_y
    lane 16.5 [get M6 drain] 2 $cmcas_y 3

    # pctl from M4 into M30
    set pctl_y 85.4
    lane 13.5 [get M4 drain] 2 $pctl_y 3
    line m3 13.5 $pctl_y 21.3 $pctl_y
    lane 21.3 $pctl_y 3 [get M30 drain] 2

    # nulling resistors and replica
    set y [expr {$n2 - 1.2}]
    tie p -24.0 24.0 $y
    rect m1 -24.0 $y 24.0 [expr {$n2 - 0.25}]
    source_strap M20
    source_strap M21
    source_strap M23 -1.62 1.29
    bar M20 [strip M23 0]
    bar M23 [strip M21 0]
    set vrz_pad [expr {[strip M23 0] - 1.25}]
    gate M23 $vrz_pad
    drain_strap M23 [expr {$vrz_pad - 0.15}] {}
    diode M23 $vrz_pad
    drain_strap M20
    drain_strap M21
    lane [strip M20 1] [get M20 source] 2 $bus_x1p 3
    lane [strip M21 end-1] [get M21 source] 2 $bus_x1n 3
    lane $m24_pad [get M24 bar] 3 [get M23 source] 2

    # vrz from M22
    set vrz_y 84.6
    lane $vrz_pad [get M23 bar] 2 $vrz_y 3
    line m3 $vrz_pad $vrz_y [strip M22 0] $vrz_y
    lane [strip M22 0] $vrz_y 3 [get M22 drain] 2

    # vss rail and the trunk to the row ties
    rect m1 $left 0 $right 3.0
    tie p [expr {$left + 0.5}] [expr {$right - 0.5}] 2.2
    rect via1 [expr {$left + 0.3}] 0.3 [expr {$right - 0.3}] 1.5
    rect m2 $left 0 $right 3.0
    rect m3 $left 0 $right 3.0
    rect via2 [expr {$left + 0.3}] 0.3 [expr {$right - 0.3}] 2.7
    line m4 0 1.5 0 [expr {$n1 - 1.2}]
    stack 0 1.5 3 4
    foreach y [list [expr {$n2 - 1.2}] [expr {$n3 - 1.2}] [expr {$n1 - 1.2}]] {
        stack 0 $y 1 4
    }
}

# compensation: top plates through their own stacks, bottom plates on the outputs
namespace eval ota_layout {
    foreach {sign name} {-1 M20 1 M21} {
        set x [expr {10.0 * $sign}]
        rect m6 [expr {$x - 0.82}] 35.0 [expr {$x + 0.82}] 38.8
        rect via5 [expr {$x - 0.31}] 37.69 [expr {$x + 0.31}] 38.31
        rect m5 [expr {$x - 0.31}] 37.69 [expr {$x + 0.31}] 39.3
        stack $x 39.0 4 5
        lane $x 39.0 4 [get $name drain] 2
        set x [expr {27.5 * $sign}]
        rect m5 [expr {$x - 0.3}] 36.4 [expr {$x + 0.3}] 37.9
        stack $x 37.6 4 5
        line m4 $x 37.6 $x [get M25 drain]
    }

    # ports
    foreach {name y} [list ibias [get M16 bar] x1p $bus_x1p x1n $bus_x1n inp $bus_inp inn $bus_inn \
                          trimcm [get M32 bar]] {
        pin $name m3 $left [expr {$y - 0.15}] [expr {$left + 0.3}] [expr {$y + 0.15}] \
            [expr {$name in {x1p x1n trimcm ibias} ? "bidirectional" : "input"}]
    }
    foreach {name y class} [list outp $outp_y output outn $outn_y output cmref $cmref_y output \
                               cmctl $cmctl_y input] {
        pin $name m3 [expr {$right - 0.3}] [expr {$y - 0.15}] $right [expr {$y + 0.15}] $class
    }
    pin vdd m3 $left [expr {$vddtop - 3.0}] $right $vddtop bidirectional
    pin vss m3 $left 0 $right 3.0 bidirectional
}

select clear
box 0 0 0 0
snap $ota_layout::snap
units {*}$ota_layout::units
namespace delete ota_layout
