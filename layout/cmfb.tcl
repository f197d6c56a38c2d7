source [file join [file dirname [info script]] draw.tcl]

namespace eval cmfb_layout {
    namespace import ::draw::rect ::draw::pin
    # rows (um)
    variable nmos_row 29.0
    variable pmos_row 30.6
    variable clock {p1 28.0 p2 27.4 p1b 31.6 p2b 32.2}
    variable vss_rail 26.4
    variable vdd_rail 33.2
    variable track {cmctl 18.5 out 21.0 cmref 22.5 vcmo 24.0 share 35.0 swing 36.8}
    variable left -18.5
    variable right 18.5

    # gate being drawn
    variable column 0
    variable side 1
}

proc cmfb_layout::via {cut lower upper x y} {
    rect $lower [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $upper [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# the kit's cells are symmetric about their origin, so the bounding box
# centre is the device centre
proc cmfb_layout::center {name x y} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set llx [expr {$x - ($x2 - $x1) / 2.0}]
    set lly [expr {$y - ($y2 - $y1) / 2.0}]
    move to ${llx}um ${lly}um
    select clear
}

proc cmfb_layout::generate {device name x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args
    center $name $x $y
}

proc cmfb_layout::stack {name bottom top x y} {
    generate via $name $x $y metalbot $bottom metaltop $top
}

# x of a point of the gate being drawn, mirrored on the left half
proc cmfb_layout::X {local} {
    variable column
    variable side
    return [expr {$column + $side * $local}]
}

# One transmission gate. The pmos middle terminal (b) joins the nmos right
# terminal and drops to the lower tracks, the pmos outer terminals (a) are
# strapped on metal2 and rise to the upper tracks.
proc cmfb_layout::tgate {number x mirror nclock pclock upper lower} {
    variable nmos_row
    variable pmos_row
    variable clock
    variable track
    variable column $x
    variable side $mirror

    generate sg13_lv_nmos M${number}a [X -0.255] $nmos_row w 0.5 l 0.13 nf 1 \
        topc 0 botc 0 viasrc 0 viadrn 0 viagate 0
    generate sg13_lv_pmos M${number}b [X 0] $pmos_row w 0.5 l 0.13 nf 2 \
        topc 0 botc 0 viasrc 0 viadrn 0 viagate 0

    # terminal bars
    rect metal1 [X -0.64] [expr {$nmos_row - 0.18}] [X -0.38] [expr {$pmos_row + 0.18}]
    rect metal1 [X -0.13] [expr {$nmos_row - 0.18}] [X 0.13] [expr {$pmos_row + 0.18}]

    # outer pmos strap and rise to the upper track
    set ya [dict get $track $upper]
    rect metal2 [X -0.66] [expr {$pmos_row - 0.15}] [X 0.66] [expr {$pmos_row + 0.15}]
    rect metal2 [X -0.66] [expr {$pmos_row - 0.15}] [X -0.38] [expr {$ya + 0.2}]
    via via1 metal1 metal2 [X -0.51] $pmos_row
    via via1 metal1 metal2 [X 0.51] $pmos_row
    via via2 metal2 metal3 [X -0.51] $ya

    # drop to the lower track
    set yb [dict get $track $lower]
    set yv [expr {$nmos_row + 0.8}]
    via via1 metal1 metal2 [X 0] $yv
    rect metal2 [X -0.14] [expr {$yb - 0.2}] [X 0.14] $yv
    via via2 metal2 metal3 [X 0] $yb

    # nmos gate down to its clock
    set yc [dict get $clock $nclock]
    rect poly [X -0.32] $yc [X -0.19] [expr {$nmos_row - 0.40}]
    rect poly [X -0.405] [expr {$yc - 0.15}] [X -0.105] [expr {$yc + 0.15}]
    rect polycont [X -0.335] [expr {$yc - 0.08}] [X -0.175] [expr {$yc + 0.08}]

    # pmos gates joined above the fingers and up to their clock
    set yc [dict get $clock $pclock]
    rect poly [X -0.32] [expr {$pmos_row + 0.40}] [X 0.32] [expr {$pmos_row + 0.56}]
    rect poly [X -0.065] [expr {$pmos_row + 0.56}] [X 0.065] $yc
    rect poly [X -0.15] [expr {$yc - 0.15}] [X 0.15] [expr {$yc + 0.15}]
    rect polycont [X -0.08] [expr {$yc - 0.08}] [X 0.08] [expr {$yc + 0.08}]
}

proc cmfb_layout::draw {} {
    variable clock
    variable track
    variable vss_rail
    variable vdd_rail
    variable left
    variable right

    # a fresh cell, also when another layout was built in this session
    if {[lsearch -exact [cellname list allcells] cmfb] >= 0} {
        cellname delete cmfb
    }
    cellname create cmfb
    load cmfb -silent
    set units [units]
    units microns

    # switches, mirrored about x = 0
    foreach {left_number right_number column nclock pclock upper lower} {
        1 3 1.5 p1 p1b swing vcmo
        2 4 4.5 p1 p1b share cmref
        5 7 7.5 p2 p2b swing out
        6 8 10.5 p2 p2b share cmctl
    } {
        tgate $left_number -$column -1 $nclock $pclock $upper $lower
        tgate $right_number $column 1 $nclock $pclock $upper $lower
    }

    # clock lines and rails
    foreach {name y} $clock {
        rect metal1 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    }
    rect metal1 $left [expr {$vss_rail - 0.3}] $right [expr {$vss_rail + 0.3}]
    rect metal1 $left [expr {$vdd_rail - 0.3}] $right [expr {$vdd_rail + 0.3}]

    # substrate and well ties along the switch row
    rect psd -11.5 [expr {$vss_rail - 0.15}] 11.5 [expr {$vss_rail + 0.15}]
    rect psc -11.43 [expr {$vss_rail - 0.08}] 11.43 [expr {$vss_rail + 0.08}]
    rect nwell -12.0 30.0 12.0 [expr {$vdd_rail + 0.6}]
    rect nsd -11.5 [expr {$vdd_rail - 0.15}] 11.5 [expr {$vdd_rail + 0.15}]
    rect nsc -11.43 [expr {$vdd_rail - 0.08}] 11.43 [expr {$vdd_rail + 0.08}]

    # tracks
    set y [dict get $track vcmo]
    rect metal3 $left [expr {$y - 0.25}] 11.0 [expr {$y + 0.25}]
    set y [dict get $track cmref]
    rect metal3 -4.8 [expr {$y - 0.25}] 4.8 [expr {$y + 0.25}]
    set y [dict get $track out]
    rect metal3 -16.3 [expr {$y - 0.25}] -7.2 [expr {$y + 0.25}]
    rect metal3 7.2 [expr {$y - 0.25}] 16.3 [expr {$y + 0.25}]
    set y [dict get $track cmctl]
    rect metal3 -13.2 [expr {$y - 0.25}] 13.2 [expr {$y + 0.25}]
    foreach side {-1 1} {
        set y [dict get $track share]
        rect metal3 [expr {$side * 10.3}] [expr {$y - 0.25}] [expr {$side * 3.7}] [expr {$y + 0.25}]
        set y [dict get $track swing]
        rect metal3 [expr {$side * 8.9}] [expr {$y - 0.25}] [expr {$side * 0.7}] [expr {$y + 0.25}]
    }

    # sense and hold capacitors, top plates first in the schematic
    generate cap_cmim C1 -13.8 12.165 w 7.07 l 7.07
    generate cap_cmim C2 13.8 12.165 w 7.07 l 7.07
    generate cap_cmim C5 0 8.65 w 14.1 l 14.1
    generate cap_cmim C3 -6.6 44.1 w 10 l 10
    generate cap_cmim C4 6.6 44.1 w 10 l 10

    # cmctl: three top plates to the cmctl track
    set y [dict get $track cmctl]
    foreach {name x yc} {1 -12.3 12.165 2 12.3 12.165 5 0 8.65} {
        rect metal6 [expr {$x - 0.82}] $yc [expr {$x + 0.82}] [expr {$y + 0.82}]
        stack Vc$name metal3 metal6 $x $y
    }

    # C5 bottom plate up to the vss rail
    foreach side {-1 1} {
        set x [expr {$side * 3.0}]
        rect metal4 [expr {$x - 0.25}] 16.0 [expr {$x + 0.25}] $vss_rail
        via via4 metal4 metal5 $x 16.0
        stack Vg[expr {$side > 0}] metal1 metal4 $x $vss_rail
    }

    # outp and outn: bottom plates of C1 and C2
    set y [dict get $track out]
    foreach {name x} {p -15.8 n 15.8} {
        rect metal5 [expr {$x - 0.5}] 16.0 [expr {$x + 0.5}] [expr {$y + 0.36}]
        stack Vo$name metal3 metal5 $x $y
    }

    # C3 and C4: top plates to share, bottom plates to swing
    foreach {name side} {p -1 n 1} {
        set x [expr {$side * 5.6}]
        set y [dict get $track share]
        rect metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] 44.1
        stack Vs$name metal3 metal6 $x $y
        set x [expr {$side * 8.6}]
        set y [dict get $track swing]
        rect metal5 [expr {$x - 0.5}] [expr {$y - 0.2}] [expr {$x + 0.5}] 39.0
        stack Vw$name metal3 metal5 $x $y
    }

    # Ports toward the op-amp. outp and outn come down the gaps beside C5, and
    # cmctl and cmref under C5, whose bottom plate screens them. cmctl leaves
    # the C5 via stack on the axis, so it couples equally to both outputs.
    foreach {name x y} [list outp -8.65 [dict get $track out] cmref 1.5 [dict get $track cmref] \
            outn 8.65 [dict get $track out]] {
        rect metal4 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] [expr {$y + 0.25}]
        via via3 metal3 metal4 $x $y
    }
    rect metal4 -0.25 0 0.25 [dict get $track cmctl]
    pin vdd metal1 $left [expr {$vdd_rail - 0.3}] [expr {$left + 0.5}] [expr {$vdd_rail + 0.3}] 1
    pin vss metal1 $left [expr {$vss_rail - 0.3}] [expr {$left + 0.5}] [expr {$vss_rail + 0.3}] 2
    pin outp metal4 -8.9 0 -8.4 0.5 3
    pin outn metal4 8.4 0 8.9 0.5 4
    pin cmctl metal4 -0.25 0 0.25 0.5 5
    pin cmref metal4 1.25 0 1.75 0.5 6
    set y [dict get $track vcmo]
    pin vcmo metal3 $left [expr {$y - 0.25}] [expr {$left + 0.5}] [expr {$y + 0.25}] 7
    set index 8
    foreach name {p1 p1b p2 p2b} {
        set y [dict get $clock $name]
        pin $name metal1 $left [expr {$y - 0.15}] [expr {$left + 0.5}] [expr {$y + 0.15}] $index
        incr index
    }

    select clear
    units {*}$units
}

cmfb_layout::draw
namespace delete cmfb_layout
