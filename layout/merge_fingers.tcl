#!/usr/bin/env tclsh
# Usage: tclsh layout/merge_fingers.tcl EXTRACTED.spice OUT.spice
#
# Magic extracts every finger of a drawn array as a device of its own, which made a
# 256-clock record of the modulator take more than twice its schematic time. Fingers
# that share all four nets, model, length and finger width become one device with the
# summed width, finger count and junction geometry, as the schematic writes them.
# Dummies with all four terminals on one net carry no current and are left out.
# Capacitors, resistors and every other line pass unchanged.

set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}

proc number {text} {
    global scale
    if {![regexp -nocase {^([-+0-9.eE]+?)(meg|[fpnumkg])?$} $text -> value suffix]} {
        error "cannot read the number $text"
    }
    if {$suffix eq ""} {
        return [expr {double($value)}]
    }
    return [expr {$value * [dict get $scale [string tolower $suffix]]}]
}

proc spice {value} {
    return [format %.6g $value]
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh layout/merge_fingers.tcl EXTRACTED.spice OUT.spice"
    exit 2
}
lassign $argv source target

if {[catch {open $source} channel]} {
    puts stderr "merge_fingers: $channel"
    exit 2
}
set text [read $channel]
close $channel

# continuation lines
regsub -all {\n\+} $text { } text

set output {}
set groups [dict create]
set order {}
set dropped 0
set read 0

foreach line [split $text \n] {
    set fields [regexp -all -inline {\S+} $line]
    set model [lindex $fields 5]
    if {![string match X* [lindex $fields 0]] || ![string match sg13_lv_?mos $model]} {
        if {[string match .ends* $line]} {
            lappend output __devices__
        }
        lappend output $line
        continue
    }
    incr read
    lassign [lrange $fields 1 4] drain gate source bulk
    set parameters [dict create]
    foreach pair [lrange $fields 6 end] {
        if {![regexp {^([^=]+)=(.+)$} $pair -> name value]} {
            puts stderr "merge_fingers: cannot read $pair in: $line"
            exit 1
        }
        dict set parameters [string tolower $name] $value
    }
    if {$drain eq $gate && $gate eq $source && $source eq $bulk} {
        incr dropped
        continue
    }
    set fingers [expr {[dict exists $parameters ng] ? int([number [dict get $parameters ng]]) : 1}]
    set width [number [dict get $parameters w]]
    set length [number [dict get $parameters l]]
    set rest [dict remove $parameters w l ng ad as pd ps]
    set ends [lsort [list $drain $source]]
    set key [list $model $gate $bulk $ends [spice [expr {$width / $fingers}]] [spice $length] $rest]

    # junction geometry follows the orientation of the first finger of the group
    foreach name {ad as pd ps} {
        set $name [expr {[dict exists $parameters $name] ? [number [dict get $parameters $name]] : 0.0}]
    }
    if {![dict exists $groups $key]} {
        dict set groups $key [dict create name [lindex $fields 0] drain $drain source $source \
            w 0.0 ng 0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
        lappend order $key
    }
    set group [dict get $groups $key]
    if {$drain ne [dict get $group drain]} {
        lassign [list $as $ad $ps $pd] ad as pd ps
    }
    dict set group w [expr {[dict get $group w] + $width}]
    dict set group ng [expr {[dict get $group ng] + $fingers}]
    foreach name {ad as pd ps} {
        dict set group $name [expr {[dict get $group $name] + [set $name]}]
    }
    dict set groups $key $group
}

set devices {}
foreach key $order {
    set group [dict get $groups $key]
    lassign $key model gate bulk ends finger length rest
    set line "[dict get $group name] [dict get $group drain] $gate [dict get $group source] $bulk $model"
    foreach name {ad pd as ps} {
        append line " $name=[spice [dict get $group $name]]"
    }
    append line " w=[spice [dict get $group w]] l=$length ng=[dict get $group ng]"
    dict for {name value} $rest {
        append line " $name=$value"
    }
    lappend devices $line
}

if {[llength [lsearch -all $output __devices__]] != 1} {
    puts stderr "merge_fingers: $source must hold exactly one subcircuit"
    exit 1
}
set index [lsearch $output __devices__]
set output [lreplace $output $index $index {*}$devices]

set channel [open $target w]
puts $channel "* $source with parallel fingers merged by layout/merge_fingers.tcl"
puts $channel [join $output \n]
close $channel
puts "merge_fingers: $read devices read, $dropped shorted dummies left out, [llength $devices] written"
