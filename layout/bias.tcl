source [file join [file dirname [info script]] draw.tcl]

namespace eval bias_layout {
    namespace import ::draw::rect ::draw::pin
    variable risers {}

    # rows and rails (um)
    variable nmos_y 0.5
    variable pmos_y 17.2
    variable pmos_top 4.0
    variable track_low 10.5
    variable tracks {ibt ib2 ib1 degen nbias pbias start vss}
}

# cut with its lower and upper metal, sizes as width and height
proc bias_layout::via {level x y lower upper} {
    set below m$level
    set above m[expr {$level + 1}]
    lassign $lower lw lh
    lassign $upper uw uh
    rect $below [expr {$x - $lw / 2.0}] [expr {$y - $lh / 2.0}] [expr {$x + $lw / 2.0}] [expr {$y + $lh / 2.0}]
    rect $above [expr {$x - $uw / 2.0}] [expr {$y - $uh / 2.0}] [expr {$x + $uw / 2.0}] [expr {$y + $uh / 2.0}]
    rect via$level [expr {$x - 0.11}] [expr {$y - 0.11}] [expr {$x + 0.11}] [expr {$y + 0.11}]
}

proc bias_layout::track_y {net} {
    variable tracks
    variable track_low
    return [expr {$track_low + 0.8 * [lsearch -exact $tracks $net]}]
}

# metal2 riser from a device terminal to a track or rail, with a guard
# against crossing a riser of another net
proc bias_layout::riser {net x y1 y2} {
    variable risers
    set low [expr {min($y1, $y2) - 0.15}]
    set high [expr {max($y1, $y2) + 0.15}]
    foreach other $risers {
        lassign $other other_net other_x other_low other_high
        if {$other_net ne $net && abs($other_x - $x) < 0.43
                && $low < $other_high + 0.21 && $high > $other_low - 0.21} {
            error "riser of $net at $x crosses $other_net"
        }
    }
    lappend risers [list $net $x $low $high]
    rect m2 [expr {$x - 0.11}] $low [expr {$x + 0.11}] $high
    via 2 $x $y2 {0.22 0.3} {0.4 0.4}
}

# One guarded transistor. Terminals lists the net of each diffusion strip
# from the left; strips on the supply go to the rail, the others and the
# gate go to the channel.
proc bias_layout::transistor {type x w l fingers gate terminals} {
    variable nmos_y
    variable pmos_y
    variable pmos_top
    set pitch [expr {$l + 0.38}]

    # Gate contacts go on both ends of every finger, because the guard ring
    # on a side without them is too close for pSD.i and pSD.j.
    if {$type eq "nmos"} {
        set y $nmos_y
        draw::place bias_D sg13_lv_nmos $x $y w $w l $l nf $fingers guard 1 topc 1 botc 1 \
            viasrc 0 viadrn 0 viagate 0
        set supply vss
        set rail $y
        set to_rail [expr {$y + 0.81}]
        set to_channel [expr {$y + $w + 0.37}]
        set gate_y [expr {$y + $w + 0.81}]
        set bar_y [expr {$y + $w + 0.73}]
    } else {
        set y [expr {$pmos_y + $pmos_top - $w}]
        draw::place bias_D sg13_lv_pmos $x $y w $w l $l nf $fingers guard 1 topc 1 botc 1 \
            viasrc 0 viadrn 0 viagate 0
        set supply vdd
        set rail [expr {$y + $w + 1.18}]
        set to_rail [expr {$y + max($w + 0.37, 0.81)}]
        set to_channel [expr {$y + 0.81}]
        set gate_y [expr {$y + 0.37}]
        set bar_y [expr {$y + 0.29}]
    }

    # gate contacts joined across the fingers
    rect m1 [expr {$x + 0.72}] $bar_y [expr {$x + 0.68 + $l + $pitch * ($fingers - 1)}] [expr {$bar_y + 0.16}]
    set xg [expr {$x + 0.7 + $l / 2.0}]
    via 1 $xg $gate_y {0.3 0.22} {0.22 0.3}
    riser $gate $xg $gate_y [track_y $gate]
    if {$l < 1} {
        # a short finger's far gate contact alone is under the M1.d area
        set far_y [expr {$type eq "nmos" ? $y + 0.37 : $y + $w + 0.81}]
        rect m1 [expr {$xg - 0.15}] [expr {$far_y - 0.11}] [expr {$xg + 0.15}] [expr {$far_y + 0.11}]
    }

    set k 0
    foreach net $terminals {
        set xs [expr {$x + 0.51 + $pitch * $k}]
        set ys [expr {$net eq $supply ? $to_rail : $to_channel}]
        set end [expr {$net eq $supply ? $rail : [track_y $net]}]
        if {$w < 0.5} {
            # A narrow strip leaves no room for a full pad between the gate
            # contacts, so the pad grows outwards with a tab down for M1.d.
            set ys [expr {$y + 0.74}]
            set side [expr {$k == 0 ? -1 : 1}]
            rect m1 [expr {$xs - 0.15 * $side}] [expr {$y + 0.63}] [expr {$xs + 0.25 * $side}] [expr {$y + 0.85}]
            rect m1 [expr {$xs - 0.03 * $side}] [expr {$y + 0.26}] [expr {$xs + 0.25 * $side}] [expr {$y + 0.63}]
            via 1 $xs $ys {0.3 0.22} {0.22 0.3}
        } else {
            via 1 $xs $ys {0.26 0.3} {0.22 0.3}
        }
        riser $net $xs $ys $end
        incr k
    }

    # guard ring to the rail at both lower or upper corners
    set right [expr {$x + 0.64 + $pitch * $fingers + 0.38}]
    foreach xc [list $x $right] {
        via 1 $xc $rail {0.3 0.3} {0.3 0.5}
        via 2 $xc $rail {0.3 0.5} {0.4 0.4}
    }
    return [expr {$right + 1.2}]
}

proc bias_layout::draw {} {
    variable nmos_y
    variable pmos_y
    variable pmos_top
    variable tracks

    if {[lsearch -exact [cellname list allcells] bias] >= 0} {
        cellname delete bias
    }
    cellname create bias
    load bias -silent

    # R1 in five series legs of 17 um, vss end at the bottom left
    set x 0.5
    set legs 5
    set length 17.0
    box values ${x}um ${nmos_y}um ${x}um ${nmos_y}um
    magic::gencell sg13g2::rppd bias_R1 w 0.5 l $length nx $legs snake 0 bar 0 vias 0 guard 1
    select clear
    set top_head [expr {$nmos_y + $length + 1.27}]
    set bottom_head [expr {$nmos_y + 0.71}]
    for {set k 0} {$k < $legs - 1} {incr k} {
        set xa [expr {$x + 0.58 + 0.98 * $k}]
        set xb [expr {$x + 1.04 + 0.98 * ($k + 1)}]
        set yj [expr {$k % 2 == 0 ? $top_head : $bottom_head}]
        rect m1 $xa [expr {$yj - 0.08}] $xb [expr {$yj + 0.08}]
    }
    rect m1 [expr {$x + 0.58}] $nmos_y [expr {$x + 1.04}] [expr {$bottom_head + 0.08}]
    set xd [expr {$x + 0.81 + 0.98 * ($legs - 1)}]
    via 1 $xd $top_head {0.46 0.3} {0.22 0.3}
    riser degen $xd $top_head [track_y degen]
    set ring_right [expr {$x + 0.98 * $legs + 0.64}]
    foreach xc [list $x $ring_right] {
        via 1 $xc $nmos_y {0.3 0.3} {0.3 0.5}
        via 2 $xc $nmos_y {0.3 0.5} {0.4 0.4}
    }
    set x [expr {$ring_right + 1.4}]

    # nmos row: start-up, M4 between the halves of M3, then the output mirrors of M4
    set x [transistor nmos $x 1 0.5 1 start {nbias pbias}]
    set x [transistor nmos $x 8 2 1 nbias {vss start}]
    set x [transistor nmos $x 4 2 2 nbias {degen pbias degen}]
    set x [transistor nmos $x 4 2 1 nbias {vss nbias}]
    set x [transistor nmos $x 4 2 2 nbias {degen pbias degen}]
    set x_mirror $x
    set x [transistor nmos $x 4 2 5 nbias {vss ib1 vss ib1 vss ib1}]
    set x [transistor nmos $x 4 2 3 nbias {vss ib2 vss ib2}]
    set x [transistor nmos $x 4 2 1 nbias {vss ibt}]
    set nmos_right $x

    # pmos row: M1 and M2 in halves about their centre, then the start-up pull-up
    set x [expr {$x_mirror - 4.0}]
    set x [transistor pmos $x 4 2 1 pbias {vdd pbias}]
    set x [transistor pmos [expr {$x + 0.5}] 4 2 1 pbias {vdd nbias}]
    set x [transistor pmos [expr {$x + 0.5}] 4 2 1 pbias {nbias vdd}]
    set x [transistor pmos [expr {$x + 0.5}] 4 2 1 pbias {pbias vdd}]
    set x [transistor pmos [expr {$x + 0.5}] 0.3 20 1 vss {vdd start}]

    set right [expr {max($x, $nmos_right) + 1.0}]

    # channel vss track down to the rail at the right
    set xv [expr {$right - 1.0}]
    riser vss $xv [track_y vss] $nmos_y
    via 2 $xv [track_y vss] {0.22 0.3} {0.4 0.4}

    # tracks and rails
    foreach net $tracks {
        set end [expr {$net in {ib1 ib2 ibt} ? $right : $right - 0.8}]
        rect m3 0.3 [expr {[track_y $net] - 0.2}] $end [expr {[track_y $net] + 0.2}]
    }
    set vdd_y [expr {$pmos_y + $pmos_top + 1.18}]
    rect m3 0 [expr {$nmos_y - 0.5}] $right [expr {$nmos_y + 0.5}]
    rect m3 0 [expr {$vdd_y - 0.5}] $right [expr {$vdd_y + 0.5}]

    # ports
    pin vdd m3 0 [expr {$vdd_y - 0.5}] 1.0 [expr {$vdd_y + 0.5}] 1
    pin vss m3 0 [expr {$nmos_y - 0.5}] 1.0 [expr {$nmos_y + 0.5}] 2
    set index 3
    foreach net {ib1 ib2 ibt} {
        set y [track_y $net]
        pin $net m3 [expr {$right - 0.5}] [expr {$y - 0.2}] $right [expr {$y + 0.2}] $index
        incr index
    }
}

bias_layout::draw
namespace delete bias_layout
