# sourced by every leaf script, so a second source keeps the generated devices
namespace eval draw {
    namespace export rect pin
    if {![info exists devices]} {
        variable devices {}
        variable count
        array set count {}
    }
}

proc draw::rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# kit device with its lower-left corner at x y
# gencell regenerates an instance of an existing name, so each size gets its own name
proc draw::place {prefix type x y args} {
    variable devices
    variable count
    set key [list $prefix $type {*}$args]
    box values ${x}um ${y}um ${x}um ${y}um
    if {[dict exists $devices $key]} {
        getcell [dict get $devices $key]
    } else {
        if {![info exists count($prefix)]} {
            set count($prefix) 0
        }
        magic::gencell sg13g2::$type $prefix$count($prefix) {*}$args
        incr count($prefix)
        dict set devices $key [instance list celldef]
    }
    select clear
}

# Magic's label fails with an empty message inside a proc, so it runs at the global level
proc draw::pin {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    uplevel #0 [list label $name c $layer]
    uplevel #0 [list port make $index]
}
