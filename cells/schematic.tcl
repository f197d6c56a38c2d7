set sheet_dir [file dirname [info script]]

# pin offsets of the device symbols
set pin_offsets {
    nmos {D {20 -30} G {-20 0} S {20 30} B {20 0}}
    pmos {S {20 -30} G {-20 0} D {20 30} B {20 0}}
    cap  {c0 {0 -30} c1 {0 30}}
    res  {P {0 -30} M {0 30}}
}

proc sheet {name} {
    global sheet
    array unset sheet
    set sheet(cell) $name
    set sheet(lines) {}
    set sheet(ports) {}
    set sheet(nets) {}
    set sheet(labels) 0
    set sheet(wires) 0
}

proc put {line} {
    global sheet
    lappend sheet(lines) $line
}

proc text {x y string} {
    put "T {$string} $x $y 0 0 0.2 0.2 {}"
}

proc label {x y net {side right}} {
    global sheet
    incr sheet(labels)
    lappend sheet(nets) $net
    set flip [expr {$side eq "left" ? 0 : 1}]
    put "C {lab_pin.sym} $x $y 0 $flip {name=l$sheet(labels) lab=$net}"
}

# ports as a column of pins, in subcircuit order
proc pins {x y ports} {
    global sheet
    set sheet(note) [list $x [expr {$y - 80}]]
    foreach {net dir} $ports {
        lappend sheet(ports) $net $dir
        set number [expr {[llength $sheet(ports)] / 2}]
        set symbol [dict get {in ipin out opin inout iopin} $dir]
        put "C {$symbol.sym} $x $y 0 0 {name=p$number lab=$net}"
        incr y 40
    }
}

# symbol and instance attributes of one device
proc device_symbol {type name sizes} {
    set sizes [dict merge {ng 1} $sizes]
    set w [dict get $sizes w]
    set l [dict get $sizes l]
    switch $type {
        nmos - pmos {
            set symbol sg13g2_pr/sg13_lv_$type.sym
            set attributes "l=$l w=$w ng=[dict get $sizes ng] m=1 model=sg13_lv_$type spiceprefix=X"
        }
        cap {
            set symbol sg13g2_pr/cap_cmim.sym
            set attributes "model=cap_cmim w=$w l=$l m=1 spiceprefix=X"
        }
        res {
            set symbol sg13g2_pr/rppd.sym
            set attributes "model=rppd w=$w l=$l b=0 m=1 body=vss spiceprefix=X"
        }
        default {
            error "unknown device type $type"
        }
    }
    return [list $symbol "name=$name $attributes"]
}

# one device with its labels and an optional size comment
proc device {type name x y nets sizes {comment ""}} {
    global pin_offsets
    lassign [device_symbol $type $name $sizes] symbol attributes
    put "C {$symbol} $x $y 0 0 {$attributes}"
    dict for {pin net} $nets {
        lassign [dict get $pin_offsets $type $pin] dx dy
        label [expr {$x + $dx}] [expr {$y + $dy}] $net [expr {$dx < 0 ? "left" : "right"}]
    }
    if {$comment ne ""} {
        text [expr {$x + 40}] [expr {$y - 60}] $comment
    }
}

# wiring estimates to vss, in a row
proc wires {x y estimates} {
    global sheet
    foreach {net value} $estimates {
        incr sheet(wires)
        put "C {capa.sym} $x $y 0 0 {name=cw$sheet(wires) value=$value}"
        label $x [expr {$y - 30}] $net
        label $x [expr {$y + 30}] vss
        incr x 120
    }
}

# xschem turns a symbol by flipping x first, then rotating by rot quarter turns
proc turn {dx dy rot flip} {
    if {$flip} {
        set dx [expr {-$dx}]
    }
    switch $rot {
        0 {return [list $dx $dy]}
        1 {return [list [expr {-$dy}] $dx]}
        2 {return [list [expr {-$dx}] [expr {-$dy}]]}
        3 {return [list $dy [expr {-$dx}]]}
    }
}

proc size_value {value} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp {^([0-9.e+-]+)([fpnum])$} $value -> number unit]} {
        return [expr {$number * [dict get $scale $unit]}]
    }
    return $value
}

proc caption {type sizes} {
    set sizes [dict merge {ng 1} $sizes]
    set w [dict get $sizes w]
    set l [dict get $sizes l]
    if {$type eq "cap"} {
        # area and fringe terms of the kit's cap_cmim symbol
        set c [expr {[size_value $w] * [size_value $l] * 1.5e-3 + 2 * ([size_value $w] + [size_value $l]) * 40e-12}]
        return [list "$w/$l" [format "%.3g pF" [expr {$c * 1e12}]]]
    }
    set ng [dict get $sizes ng]
    return [list [expr {$ng > 1 ? "$w/$l ng=$ng" : "$w/$l"}]]
}

proc wrap {string {width 20}} {
    set lines {}
    set line ""
    foreach word $string {
        if {$line ne "" && [string length "$line $word"] > $width} {
            lappend lines $line
            set line $word
        } else {
            set line [string trim "$line $word"]
        }
    }
    lappend lines $line
    return $lines
}

# one device without labels, its pins wired by route and tag; the body is tied to the
# source, or labelled when it sits on another net. Options: -rot and -flip as in xschem,
# -comment, -text {dx dy} and -align for the caption, -note {dx dy} to move the comment.
proc part {type name x y nets sizes args} {
    global pin_offsets sheet
    set options [dict merge {-rot 0 -flip 0 -comment "" -text {} -align {} -note {}} $args]
    set rot [dict get $options -rot]
    set flip [dict get $options -flip]
    lassign [device_symbol $type $name $sizes] symbol attributes
    put "C {$symbol} $x $y $rot $flip {$attributes hide_texts=true}"
    dict for {pin offset} [dict get $pin_offsets $type] {
        lassign [turn {*}$offset $rot $flip] dx dy
        set sheet(pin,$name,$pin) [list [expr {$x + $dx}] [expr {$y + $dy}]]
        set sheet(net,$name,$pin) [dict get $nets $pin]
    }

    # body
    set labelled 0
    if {$type in {nmos pmos}} {
        set body [dict get $nets B]
        set source_y [expr {$type eq "nmos" ? 30 : -30}]
        if {$body eq [dict get $nets S]} {
            set path [list 20 0 35 0 35 $source_y 20 $source_y]
        } else {
            set path {20 0 40 0}
            set labelled 1
        }
        set corners {}
        foreach {dx dy} $path {
            lassign [turn $dx $dy $rot $flip] dx dy
            lappend corners [expr {$x + $dx}] [expr {$y + $dy}]
        }
        polyline $corners
        if {$labelled} {
            lassign [lrange $corners end-1 end] bx by
            label $bx $by $body [expr {$bx < $x ? "left" : "right"}]
        }
    }

    # name, size and comment
    set align [dict get $options -align]
    if {$align eq ""} {
        set align [expr {$flip && $rot == 0 ? "right" : "left"}]
    }
    set offset [dict get $options -text]
    if {$offset eq ""} {
        set offset [list [expr {$align eq "right" ? -45 : 45}] [expr {$labelled ? -50 : -34}]]
    }
    lassign $offset dx dy
    set tx [expr {$x + $dx}]
    set ty [expr {$y + $dy}]
    set mirror [expr {$align eq "right" ? 1 : 0}]
    put "T {$name} $tx $ty 0 $mirror 0.26 0.26 {weight=bold}"
    foreach line [caption $type $sizes] {
        set ty [expr {$ty + 18}]
        put "T {$line} $tx $ty 0 $mirror 0.22 0.22 {}"
    }
    set comment [dict get $options -comment]
    if {$comment ne ""} {
        set ty [expr {$ty + 19}]
        if {[dict get $options -note] ne ""} {
            lassign [dict get $options -note] dx dy
            set tx [expr {$x + $dx}]
            set ty [expr {$y + $dy}]
        }
        foreach line [wrap $comment] {
            put "T {$line} $tx $ty 0 $mirror 0.2 0.2 {slant=italic}"
            set ty [expr {$ty + 14}]
        }
    }
}

# a placed pin as NAME.PIN, or a point as {x y}
proc point {reference} {
    global sheet
    if {[llength $reference] == 2} {
        return $reference
    }
    if {![regexp {^(.+)\.([^.]+)$} $reference -> name pin] || ![info exists sheet(pin,$name,$pin)]} {
        error "no pin $reference"
    }
    return $sheet(pin,$name,$pin)
}

proc polyline {corners} {
    foreach {x1 y1} [lrange $corners 0 end-2] {x2 y2} [lrange $corners 2 end] {
        if {$x1 != $x2 && $y1 != $y2} {
            error "wire from $x1 $y1 to $x2 $y2 is not orthogonal"
        }
        put "N $x1 $y1 $x2 $y2 {}"
    }
}

# orthogonal wire through pins and points; xN and yN move along one axis only
proc route {args} {
    set corners {}
    foreach step $args {
        if {[regexp {^([xy])(-?[0-9.]+)$} $step -> axis value]} {
            lassign [lrange $corners end-1 end] x y
            if {$axis eq "x"} {
                set x $value
            } else {
                set y $value
            }
        } else {
            lassign [point $step] x y
        }
        lappend corners $x $y
    }
    polyline $corners
}

# short wire from a pin with a label naming its net
proc tag {reference side {length 20}} {
    global sheet
    regexp {^(.+)\.([^.]+)$} $reference -> name pin
    lassign [point $reference] x y
    switch $side {
        left {set end [list [expr {$x - $length}] $y]}
        right {set end [list [expr {$x + $length}] $y]}
        up {set end [list $x [expr {$y - $length}]]}
        down {set end [list $x [expr {$y + $length}]]}
    }
    polyline [list $x $y {*}$end]
    label {*}$end $sheet(net,$name,$pin) [expr {$side eq "left" ? "left" : "right"}]
}

# label on a wire, drawn above it
proc name_wire {x y net} {
    global sheet
    incr sheet(labels)
    lappend sheet(nets) $net
    put "C {lab_wire.sym} $x $y 0 0 {name=l$sheet(labels) lab=$net}"
}

# supply rail named at its left end, by its port if it has one
proc rail {net y x1 x2} {
    global sheet
    polyline [list $x1 $y $x2 $y]
    if {[dict exists $sheet(ports) $net]} {
        port $net [list $x1 $y] left
    } else {
        label $x1 $y $net left
    }
}

proc heading {x y string} {
    put "T {$string} $x $y 0 0 0.3 0.3 {weight=bold}"
}

# port order of the subcircuit, for sheets that draw each port at its net with port;
# x y places the line naming the script
proc ports {x y ports} {
    global sheet
    set sheet(note) [list $x $y]
    set sheet(ports) $ports
}

# port symbol at a point; side is where its name goes
proc port {net reference {side left}} {
    global sheet
    set number [expr {[lsearch -exact $sheet(ports) $net] / 2 + 1}]
    if {$number < 1} {
        error "no port $net"
    }
    set dir [dict get $sheet(ports) $net]
    set symbol [dict get {in ipin out opin inout iopin} $dir]
    set flip [expr {($dir eq "in") == ($side eq "right")}]
    lassign [point $reference] x y
    set sheet(port,$number) "C {$symbol.sym} $x $y 0 $flip {name=p$number lab=$net}"
}

proc internal_nets {} {
    global sheet
    set nets {}
    foreach net [lsort -unique $sheet(nets)] {
        if {![dict exists $sheet(ports) $net]} {
            lappend nets $net
        }
    }
    return $nets
}

# inputs and inouts on the left, outputs on the right
proc symbol {} {
    global sheet
    set rows {in 0 out 0}
    set boxes {}
    set sides {}
    foreach {net dir} $sheet(ports) {
        set side [expr {$dir eq "out" ? "out" : "in"}]
        set x [expr {$side eq "out" ? 100 : -100}]
        set y [expr {20 * [dict get $rows $side]}]
        dict incr rows $side
        lappend boxes "B 5 [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] {name=$net dir=$dir}"
        if {$x < 0} {
            lappend sides "L 4 -100 $y -80 $y {}" "T {$net} -75 [expr {$y - 6}] 0 0 0.15 0.15 {}"
        } else {
            lappend sides "L 4 80 $y 100 $y {}" "T {$net} 75 [expr {$y - 6}] 0 1 0.15 0.15 {}"
        }
    }
    set h [expr {20 * max([dict get $rows in], [dict get $rows out]) + 20}]
    set lines [list "v {xschem version=3.4.7 file_version=1.2}" "G {}" \
        "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}" \
        "V {}" "S {}" "E {}" \
        "L 4 -80 -20 80 -20 {}" "L 4 -80 $h 80 $h {}" "L 4 -80 -20 -80 $h {}" "L 4 80 -20 80 $h {}"]
    lappend lines {*}$boxes {*}$sides "T {@symname} -40 -45 0 0 0.2 0.2 {}" "T {@name} -40 [expr {$h + 5}] 0 0 0.2 0.2 {}"
    return $lines
}

proc write_file {path lines} {
    set file [open $path w]
    puts $file [join $lines \n]
    close $file
}

# schematic and symbol beside this file
proc save {} {
    global sheet sheet_dir
    text {*}$sheet(note) "typed out by cells/$sheet(cell).tcl, edit that file"
    set header [list "v {xschem version=3.4.7 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}"]
    set placed {}
    set number 0
    foreach {net dir} $sheet(ports) {
        incr number
        if {[info exists sheet(port,$number)]} {
            lappend placed $sheet(port,$number)
        } elseif {[llength [array names sheet port,*]]} {
            error "port $net is not drawn"
        }
    }
    write_file [file join $sheet_dir $sheet(cell).sch] [concat $header $placed $sheet(lines)]
    write_file [file join $sheet_dir $sheet(cell).sym] [symbol]
}
