foreach leaf {ota cmfb trim_dac} {
    source [file join [file dirname [info script]] $leaf.tcl]
}
unset leaf

namespace eval ota1_layout {
    # pin and net of every instance, as in the ota1 netlist
    variable instances {
        xamp {ota {
            vdd vdd vss vss inp inp inn inn outp outp outn outn cmctl cmctl cmref cmref
            ibias ibias x1p x1p x1n x1n trimcm trimcm
        }}
        xcmfb {cmfb {
            vdd vdd vss vss outp outp outn outn cmctl cmctl cmref cmref vcmo vcmo
            p1 p1 p1b p1b p2 p2 p2b p2b
        }}
        xtrim {trim_dac {
            vdd vdd vss vss t0 t0 t1 t1 t2 t2 t3 t3 t4 t4 t5 t5 ia x1n ib x1p vcmi vcmi ibias ibtrim
            icm trimcm
        }}
    }
    variable ports {vdd vss inp inn outp outn vcmo vcmi p1 p1b p2 p2b ibias ibtrim t0 t1 t2 t3 t4 t5}
    variable rings {vss metal5 vdd metal6}

    # wiring (um)
    variable width 0.5
    variable rail 1.0
    variable pitch 1.5
    variable reach 2.0
    variable ring 2.0
    variable margin 3.0

    variable edges {north east south west}
    variable place {}
    variable pins {}
    variable labels {}
    variable frames {}
    variable crossings {}
    variable stacks 0
}

proc ota1_layout::snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc ota1_layout::rect {layer x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# straight wire of the given width between two points
proc ota1_layout::segment {layer x1 y1 x2 y2 {size {}}} {
    variable width
    if {$size eq {}} {
        set size $width
    }
    set half [expr {$size / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

proc ota1_layout::level {layer} {
    return [string index $layer end]
}

# The kit's via cells are centred on their origin. TopVia1 keeps a single
# cut, whose TopMetal1 pad is already 1.64 um wide.
proc ota1_layout::stack {from to x y {cuts 1}} {
    variable stacks
    if {$from eq $to} {
        return
    }
    if {[level $from] > [level $to]} {
        lassign [list $to $from] from to
    }
    set count {}
    for {set via [level $from]} {$via < [level $to]} {incr via} {
        lappend count [expr {$via < 5 ? $cuts : 1}]
    }
    set name V[incr stacks]
    box values 0 0 0 0
    magic::gencell sg13g2::via $name metalbot $from metaltop $to nxcuts $count nycuts $count
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [snap [expr {$x - ($x2 - $x1) / 2.0}]]um [snap [expr {$y - ($y2 - $y1) / 2.0}]]um
    select clear
}

# outline and ports of a leaf cell in its own um
proc ota1_layout::ports_of {cell} {
    load $cell -silent
    select top cell
    set bbox [box values]
    select clear
    set found {}
    set index [port first]
    while {$index ne {} && $index >= 0} {
        set name [port $index name]
        box values 0 0 0 0
        findlabel $name
        set area [box values]
        lassign $area x1 y1 x2 y2
        box values [expr {$x1 - 0.005}]um [expr {$y1 - 0.005}]um [expr {$x2 + 0.005}]um [expr {$y2 + 0.005}]um
        select area labels
        set layer [lindex [setlabel layer] 0]
        select clear
        dict set found $name [list $layer $area]
        set index [port $index next]
    }
    return [list $bbox $found]
}

# Magic turns clockwise first and then mirrors x
proc ota1_layout::turn {orient mirror x y} {
    switch -- $orient {
        0 {set point [list $x $y]}
        90 {set point [list $y [expr {-$x}]]}
        180 {set point [list [expr {-$x}] [expr {-$y}]]}
        270 {set point [list [expr {-$y}] $x]}
    }
    if {$mirror} {
        lset point 0 [expr {-[lindex $point 0]}]
    }
    return $point
}

proc ota1_layout::turn_rect {orient mirror rect} {
    lassign $rect x1 y1 x2 y2
    lassign [turn $orient $mirror $x1 $y1] xa ya
    lassign [turn $orient $mirror $x2 $y2] xb yb
    return [list [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]]
}

proc ota1_layout::turn_edge {edge orient mirror} {
    variable edges
    set edge [lindex $edges [expr {([lsearch $edges $edge] + $orient / 90) % 4}]]
    if {$mirror} {
        set edge [string map {east west west east} $edge]
    }
    return $edge
}

# quarter turns that carry one edge onto another
proc ota1_layout::orient_for {from to} {
    variable edges
    return [expr {90 * (([lsearch $edges $to] - [lsearch $edges $from] + 4) % 4)}]
}

# the edge a pin lies on: within 2 um of it, and the one it runs along
# furthest where it touches two
proc ota1_layout::edge_of {rect bbox} {
    lassign $rect x1 y1 x2 y2
    lassign $bbox bx1 by1 bx2 by2
    set best {}
    foreach {edge distance along} [list north [expr {$by2 - $y2}] [expr {$x2 - $x1}] \
            south [expr {$y1 - $by1}] [expr {$x2 - $x1}] west [expr {$x1 - $bx1}] [expr {$y2 - $y1}] \
            east [expr {$bx2 - $x2}] [expr {$y2 - $y1}]] {
        if {$distance > 2.0} {
            continue
        }
        if {$best eq {} || $along > $best_along + 0.001 || \
                (abs($along - $best_along) <= 0.001 && $distance < $best_distance)} {
            lassign [list $edge $along $distance] best best_along best_distance
        }
    }
    return $best
}

proc ota1_layout::common_edge {cell names} {
    lassign [ports_of $cell] bbox found
    set edge {}
    foreach name $names {
        if {![dict exists $found $name]} {
            error "ota1: cell $cell has no port $name"
        }
        set this [edge_of [lindex [dict get $found $name] 1] $bbox]
        if {$this eq {} || ($edge ne {} && $this ne $edge)} {
            error "ota1: ports $names of $cell are not on one edge"
        }
        set edge $this
    }
    return $edge
}

# x of a pin centre from the left edge of the turned cell
proc ota1_layout::offset {cell orient name} {
    lassign [ports_of $cell] bbox found
    lassign [turn_rect $orient 0 $bbox] x1
    lassign [turn_rect $orient 0 [lindex [dict get $found $name] 1]] a1 b1 a2
    return [expr {($a1 + $a2) / 2.0 - $x1}]
}

proc ota1_layout::size {cell orient} {
    lassign [ports_of $cell] bbox
    lassign [turn_rect $orient 0 $bbox] x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# place an instance with its lower left corner at x y
proc ota1_layout::put {instance cell orient mirror x y} {
    variable place
    variable pins
    lassign [ports_of $cell] bbox found
    load ota1
    set x [snap $x]
    set y [snap $y]
    box values ${x}um ${y}um ${x}um ${y}um
    set code [dict get {0 0 90 90 180 180 270 270} $orient]
    if {$mirror} {
        set code [dict get {0 h 90 90h 180 v 270 90v} $orient]
    }
    set use [getcell $cell $code]
    select cell $use
    identify $instance
    select clear

    lassign [turn_rect $orient $mirror $bbox] x1 y1 x2 y2
    set dx [expr {$x - $x1}]
    set dy [expr {$y - $y1}]
    set outline [list $x $y [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
    dict set place $instance $outline
    dict for {name info} $found {
        lassign $info layer area
        lassign [turn_rect $orient $mirror $area] a1 b1 a2 b2
        set area [list [expr {$a1 + $dx}] [expr {$b1 + $dy}] [expr {$a2 + $dx}] [expr {$b2 + $dy}]]
        dict set pins $instance $name [list $layer $area [edge_of $area $outline]]
    }
}

# nets of the pins that lie on the given edges once the cells are turned
proc ota1_layout::facing {sides turns} {
    variable instances
    set nets {}
    foreach {instance side} $sides {
        set cell [lindex [dict get $instances $instance] 0]
        lassign [ports_of $cell] bbox found
        foreach {pin net} [lindex [dict get $instances $instance] 1] {
            set edge [edge_of [lindex [dict get $found $pin] 1] $bbox]
            if {$edge ne {} && [turn_edge $edge [dict get $turns $instance] 0] eq $side && $net ni $nets} {
                lappend nets $net
            }
        }
    }
    return $nets
}

proc ota1_layout::edge {instance name} {
    variable pins
    return [lindex [dict get $pins $instance $name] 2]
}

# centre of a pin and the point outside its edge where the wiring starts
proc ota1_layout::anchor {instance name} {
    variable pins
    variable reach
    lassign [dict get $pins $instance $name] layer area edge
    lassign $area x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {($y1 + $y2) / 2.0}]
    switch -- $edge {
        north {set y [expr {$y2 + $reach}]}
        south {set y [expr {$y1 - $reach}]}
        east {set x [expr {$x2 + $reach}]}
        west {set x [expr {$x1 - $reach}]}
        default {error "ota1: pin $name of $instance is not on an edge"}
    }
    set across [expr {$edge in {north south} ? $x2 - $x1 : $y2 - $y1}]
    return [list $layer $edge [snap $x] [snap $y] [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] $across]
}

# carry a pin out of its cell on its own metal and change to the wiring metal
proc ota1_layout::lead {instance name metal {size {}} {cuts 1}} {
    lassign [anchor $instance $name] layer edge x y px py across
    if {$size eq {}} {
        set size [expr {min(0.5, max(0.3, $across))}]
    }
    segment $layer $px $py $x $y $size
    stack $layer $metal $x $y $cuts
    return [list $edge $x $y]
}

proc ota1_layout::bring_out {net layer x1 y1 x2 y2} {
    variable labels
    if {[dict exists $labels $net]} {
        error "ota1: net $net is brought out twice"
    }
    dict set labels $net [list $layer [list $x1 $y1 $x2 $y2]]
}

# A track leaving a channel ends on its ring or on the outline.
proc ota1_layout::leave {net axis track from to size} {
    variable rings
    variable ports
    variable frames
    variable crossings
    if {$to eq "west"} {
        lappend crossings $track
    }
    if {[dict exists $rings $net]} {
        set frame [dict get $frames $net]
        set metal [dict get $rings $net]
    } elseif {$net in $ports} {
        set frame [dict get $frames outline]
        set metal {}
    } else {
        error "ota1: net $net has pins outside its channel"
    }
    lassign $frame x1 y1 x2 y2
    switch -- $to {
        west {set end $x1}
        east {set end $x2}
        south {set end $y1}
        north {set end $y2}
    }
    set half [expr {$size / 2.0}]
    if {$metal ne {}} {
        if {$axis eq "x"} {
            segment metal3 $from $track $end $track $size
            stack metal3 $metal $end $track 2
        } else {
            segment metal3 $track $from $track $end $size
            stack metal3 $metal $track $end 2
        }
        return
    }

    # flush with the outline
    switch -- $to {
        west {set end [expr {$end + $half}]}
        east {set end [expr {$end - $half}]}
        south {set end [expr {$end + $half}]}
        north {set end [expr {$end - $half}]}
    }
    if {$axis eq "x"} {
        segment metal3 $from $track $end $track $size
        bring_out $net metal3 [expr {$end - $half}] [expr {$track - $half}] [expr {$end + $half}] [expr {$track + $half}]
    } else {
        segment metal3 $track $from $track $end $size
        bring_out $net metal3 [expr {$track - $half}] [expr {$end - $half}] [expr {$track + $half}] [expr {$end + $half}]
    }
}

# Tracks on metal3 between two rows of pins. Pins of the first side come on
# metal2 and those of the other on metal4, so the stubs of the two sides never
# meet. axis x runs the tracks east-west.
proc ota1_layout::channel {axis first nets base step out} {
    variable rings
    variable rail
    variable width
    variable ends
    set track $base
    foreach net $nets {
        set supply [dict exists $rings $net]
        set size [expr {$supply ? $rail : $width}]
        set cuts [expr {$supply ? 2 : 1}]
        set along {}
        set outside {}
        foreach end [dict get $ends $net] {
            if {$end ni [dict get $out members]} {
                lappend outside $end
                continue
            }
            lassign $end instance pin
            set metal [expr {$instance in $first ? "metal2" : "metal4"}]
            set lead_size [expr {$supply ? $rail : {}}]
            lassign [lead $instance $pin $metal $lead_size $cuts] edge x y
            if {$axis eq "x"} {
                segment $metal $x $y $x $track $size
                stack $metal metal3 $x $track $cuts
                lappend along $x
            } else {
                segment $metal $x $y $track $y $size
                stack $metal metal3 $track $y $cuts
                lappend along $y
            }
        }
        set low [tcl::mathfunc::min {*}$along]
        set high [tcl::mathfunc::max {*}$along]
        if {$axis eq "x"} {
            segment metal3 $low $track $high $track $size
        } else {
            segment metal3 $track $low $track $high $size
        }
        if {[llength $outside] || $net in [dict get $out exits]} {
            # the nearer end of the channel
            lassign [dict get $out ends] near far middle
            set to [expr {($low + $high) / 2.0 < $middle ? $near : $far}]
            if {[dict exists $out toward]} {
                set to [dict get $out toward]
            }
            leave $net $axis $track [expr {$to in {west south} ? $low : $high}] $to $size
        }
        dict set ends $net $outside
        set track [expr {$track + $step}]
    }
}

proc ota1_layout::draw {} {
    variable instances
    variable ports
    variable rings
    variable place {}
    variable pins {}
    variable labels {}
    variable frames {}
    variable crossings {}
    variable ends {}
    variable pitch
    variable reach
    variable ring
    variable margin
    variable width
    variable rail

    if {[lsearch -exact [cellname list allcells] ota1] >= 0} {
        cellname delete ota1
    }
    cellname create ota1
    set units [units]
    units microns

    # floorplan: cmfb above the op-amp and the trim dac below it
    set turn_ota [orient_for [common_edge ota {outp outn cmctl cmref}] north]
    if {[turn_edge [common_edge ota {x1p x1n trimcm}] $turn_ota 0] ne "south"} {
        error "ota1: the op-amp's pins toward cmfb and toward the trim dac are not on opposite edges"
    }
    set turn_cmfb [orient_for [common_edge cmfb {outp outn cmctl cmref}] south]
    set turn_trim [orient_for [common_edge trim_dac {ia ib icm}] north]
    set bias_edge [turn_edge [common_edge trim_dac {vcmi ibias}] $turn_trim 0]

    set north [facing {xamp north xcmfb south} [list xamp $turn_ota xcmfb $turn_cmfb]]
    set south [facing {xamp south xtrim north} [list xamp $turn_ota xtrim $turn_trim]]
    set gap_north [expr {2 * $reach + ([llength $north] + 1) * $pitch}]
    set gap_south [expr {2 * $reach + ([llength $south] + 1) * $pitch}]

    put xamp ota $turn_ota 0 0 0
    lassign [dict get $place xamp] ax1 ay1 ax2 ay2

    # cmfb with its pins centred on the op-amp's
    set centre 0
    set own 0
    foreach name {outp outn cmctl cmref} {
        set centre [expr {$centre + [lindex [anchor xamp $name] 2] / 4.0}]
        set own [expr {$own + [offset cmfb $turn_cmfb $name] / 4.0}]
    }
    put xcmfb cmfb $turn_cmfb 0 [expr {$centre - $own}] [expr {$ay2 + $gap_north}]

    # trim dac centred under x1p and x1n
    lassign [size trim_dac $turn_trim] tw th
    set centre [expr {([lindex [anchor xamp x1p] 2] + [lindex [anchor xamp x1n] 2]) / 2.0}]
    set ty [expr {$ay1 - $gap_south - $th}]
    put xtrim trim_dac $turn_trim 0 [expr {$centre - $tw / 2.0}] $ty
    load ota1

    # endpoints of every net
    dict for {instance info} $instances {
        lassign $info cell connections
        foreach {pin net} $connections {
            if {![dict exists $pins $instance $pin]} {
                error "ota1: cell $cell has no port $pin"
            }
            dict lappend ends $net [list $instance $pin]
        }
    }

    # rings and outline around cells, channels and the bus below the trim dac
    set x1 1e9
    set y1 1e9
    set x2 -1e9
    set y2 -1e9
    dict for {instance outline} $place {
        lassign $outline a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    if {$bias_edge eq "south"} {
        set y1 [expr {$y1 - 2 * $reach - 2 * $pitch}]
    }
    set inner [list [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]]
    set outer [list [expr {$x1 - $margin - 2 * $ring}] [expr {$y1 - $margin - 2 * $ring}] \
        [expr {$x2 + $margin + 2 * $ring}] [expr {$y2 + $margin + 2 * $ring}]]
    set outline [list [expr {[lindex $outer 0] - $ring / 2.0}] [expr {[lindex $outer 1] - $ring / 2.0}] \
        [expr {[lindex $outer 2] + $ring / 2.0}] [expr {[lindex $outer 3] + $ring / 2.0}]]
    set frames [dict create vss $inner vdd $outer outline $outline]
    foreach {net metal} $rings {
        lassign [dict get $frames $net] a b c d
        segment $metal $a $b $c $b $ring
        segment $metal $a $d $c $d $ring
        segment $metal $a $b $a $d $ring
        segment $metal $c $b $c $d $ring
    }

    # channel above the op-amp
    set members {}
    set nets {}
    foreach {instance side} {xamp north xcmfb south} {
        foreach {pin net} [lindex [dict get $instances $instance] 1] {
            if {[edge $instance $pin] eq $side} {
                lappend members [list $instance $pin]
                if {$net ni $nets} {
                    lappend nets $net
                }
            }
        }
    }
    set middle [expr {($ax1 + $ax2) / 2.0}]
    channel x xamp $nets [expr {$ay2 + $reach + $pitch}] $pitch \
        [dict create members $members exits $ports ends [list west east $middle]]

    # channel below the op-amp
    set members {}
    set nets {}
    foreach {instance side} {xamp south xtrim north} {
        foreach {pin net} [lindex [dict get $instances $instance] 1] {
            if {[edge $instance $pin] eq $side} {
                lappend members [list $instance $pin]
                if {$net ni $nets} {
                    lappend nets $net
                }
            }
        }
    }
    channel x xamp $nets [expr {$ay1 - $reach - $pitch}] -$pitch \
        [dict create members $members exits $ports ends [list west east $middle]]

    # bus below the trim dac for vcmi and ibtrim
    if {$bias_edge eq "south"} {
        set members {}
        foreach net {vcmi ibtrim} {
            lappend members {*}[dict get $ends $net]
        }
        channel x {} {vcmi ibtrim} [expr {$ty - $reach - $pitch}] -$pitch \
            [dict create members $members exits $ports ends [list west west 0] toward west]
    }

    # every other pin leaves straight to its ring or to the outline
    variable crossings
    dict for {net list} $ends {
        foreach end $list {
            lassign $end instance pin
            lassign [anchor $instance $pin] layer edge x y px py across
            set size [expr {min(0.5, max(0.3, $across))}]
            if {[dict exists $rings $net]} {
                set size [expr {min(2.0, max($rail, $across))}]
            }
            set metal $layer
            if {$layer ni {metal1 metal2 metal4}} {
                # metal3 would cross the channel tracks, metal5 and up the rings
                set metal metal4
            }
            set cuts [expr {[dict exists $rings $net] ? 2 : 1}]
            lead $instance $pin $metal $size $cuts
            set frame [dict get $frames [expr {[dict exists $rings $net] ? $net : "outline"}]]
            lassign $frame a b c d
            switch -- $edge {
                north {set to [list $x $d]}
                south {set to [list $x $b]}
                east {set to [list $c $y]}
                west {set to [list $a $y]}
            }
            lassign $to tx ty
            dict for {other outline_other} $place {
                if {$other eq $instance} {
                    continue
                }
                lassign $outline_other p q r s
                if {min($x, $tx) < $r && max($x, $tx) > $p && min($y, $ty) < $s && max($y, $ty) > $q} {
                    error "ota1: pin $pin of $instance faces $other"
                }
            }
            if {$edge eq "west"} {
                lappend crossings $y
            }
            if {[dict exists $rings $net]} {
                segment $metal $x $y $tx $ty $size
                stack $metal [dict get $rings $net] $tx $ty $cuts
                continue
            }
            if {$net ni $ports} {
                error "ota1: net $net leaves the cell at pin $pin of $instance"
            }
            set half [expr {$size / 2.0}]
            switch -- $edge {
                north {set ty [expr {$ty - $half}]}
                south {set ty [expr {$ty + $half}]}
                east {set tx [expr {$tx - $half}]}
                west {set tx [expr {$tx + $half}]}
            }
            segment $metal $x $y $tx $ty $size
            bring_out $net $metal [expr {$tx - $half}] [expr {$ty - $half}] [expr {$tx + $half}] [expr {$ty + $half}]
        }
    }

    # vdd on the outer ring, vss brought across it on metal5, both on the
    # west side clear of the wires that cross it
    lassign $outline a b c d
    set y [expr {($b + $d) / 2.0}]
    while {[llength [lmap other $crossings {expr {abs($other - $y) < 2 * $ring ? 1 : [continue]}}]]} {
        set y [expr {$y + 1.0}]
    }
    bring_out vdd metal6 $a [expr {$y - $ring / 2}] [expr {$a + $ring}] [expr {$y + $ring / 2}]
    segment metal5 [expr {$a + $ring / 2}] $y [lindex $inner 0] $y $ring
    bring_out vss metal5 $a [expr {$y - $ring / 2}] [expr {$a + $ring}] [expr {$y + $ring / 2}]

    # ports in the netlist's order
    set index 1
    foreach net $ports {
        if {![dict exists $labels $net]} {
            error "ota1: port $net was not brought out"
        }
        lassign [dict get $labels $net] layer area
        lassign $area a b c d
        box values [snap $a]um [snap $b]um [snap $c]um [snap $d]um
        # Magic's label command fails with an empty message inside a proc
        uplevel #0 [list label $net c $layer]
        uplevel #0 [list port make $index]
        incr index
    }
    select clear
    units {*}$units
}

ota1_layout::draw
namespace delete ota1_layout
