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
    set sheet(origin) [list $x $y]
    foreach {net dir} $ports {
        lappend sheet(ports) $net $dir
        set number [expr {[llength $sheet(ports)] / 2}]
        set symbol [dict get {in ipin out opin inout iopin} $dir]
        put "C {$symbol.sym} $x $y 0 0 {name=p$number lab=$net}"
        incr y 40
    }
}

# one device with its labels and an optional size comment
proc device {type name x y nets sizes {comment ""}} {
    global pin_offsets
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
    put "C {$symbol} $x $y 0 0 {name=$name $attributes}"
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
    lassign $sheet(origin) x y
    text $x [expr {$y - 80}] "typed out by cells/$sheet(cell).tcl, edit that file"
    set header [list "v {xschem version=3.4.7 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}"]
    write_file [file join $sheet_dir $sheet(cell).sch] [concat $header $sheet(lines)]
    write_file [file join $sheet_dir $sheet(cell).sym] [symbol]
}
