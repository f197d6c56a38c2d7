package require Tcl 8.6

package provide measure 1.0

# Refusals are thrown with the error code MEASURE. A caller can trap that code
# and still see the stack of any other error.
namespace eval ::measure {
    namespace export number read_table check interpolate gain_table slope crossing noise_fit \
        strobe_states rms_difference
}

proc ::measure::number {results key {bounds {}}} {
    upvar name name
    if {![dict exists $results $key]} {
        throw MEASURE "$name: no $key"
    }
    set value [lindex [dict get $results $key] 0]
    if {![string is double -strict $value]} {
        throw MEASURE "$name: $key is not a number: $value"
    }
    if {$bounds ne "" && ($value < [lindex $bounds 0] || $value > [lindex $bounds 1])} {
        throw MEASURE "$name: $key = $value, outside $bounds"
    }
    return $value
}

proc ::measure::read_table {path} {
    if {![file readable $path]} {
        throw MEASURE "no data file $path"
    }
    set file [open $path]
    set lines [split [string trim [read $file]] \n]
    close $file
    set rows {}
    foreach line [lrange $lines 1 end] {
        set row [regexp -all -inline {\S+} $line]
        foreach value $row {
            if {![string is double -strict $value]} {
                throw MEASURE "unreadable line in $path: $line"
            }
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        throw MEASURE "$path holds no data"
    }
    return $rows
}

proc ::measure::check {condition message} {
    upvar name name
    if {![uplevel 1 [list expr $condition]]} {
        throw MEASURE "$name: $message"
    }
}

proc ::measure::interpolate {rows x} {
    set previous [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        lassign $previous x0 y0
        lassign $row x1 y1
        if {$x >= $x0 && $x <= $x1} {
            if {$x1 == $x0} {
                return $y1
            }
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
        set previous $row
    }
    throw MEASURE "$x lies outside the data"
}

# Incremental gain from the dc sweep, between neighbouring points, kept from the last point
# below a tenth of the peak on the negative side to the first one on the positive side.
proc ::measure::gain_table {name path} {
    set points {}
    set previous ""
    foreach row [lsort -real -index 1 [read_table $path]] {
        lassign $row current vout vin
        if {$previous ne ""} {
            lassign $previous current0 vout0 vin0
            check {$vin != $vin0} "two sweep points with the same input"
            lappend points [list [expr {($vout + $vout0) / 2}] [expr {($vout - $vout0) / ($vin - $vin0)}] [expr {$vout - $vout0}]]
        }
        set previous $row
    }
    set peak 0
    set top 0
    set index 0
    foreach point $points {
        if {[lindex $point 1] > $peak} {
            set peak [lindex $point 1]
            set top $index
        }
        incr index
    }
    set low -1
    for {set k $top} {$k >= 0} {incr k -1} {
        if {[lindex $points $k 1] < $peak / 10} {
            set low $k
            break
        }
    }
    set high -1
    for {set k $top} {$k < [llength $points]} {incr k} {
        if {[lindex $points $k 1] < $peak / 10} {
            set high $k
            break
        }
    }
    check {$peak > 0} "no positive gain in the sweep"
    check {$low >= 0 && $high >= 0} "the sweep ends before the gain falls to a tenth of its peak"
    set table [lrange $points $low $high]
    foreach point $table {
        check {[lindex $point 2] > 0 && [lindex $point 2] <= 0.05} "output step of [lindex $point 2] V between sweep points"
    }
    return [list $peak $table]
}

# Slope of the differential output between 20 and 60 percent of each step. The 20 percent
# crossing is the last one before the 60 percent crossing, to step over the feedthrough at the edge.
proc ::measure::slope {name rows edge end} {
    set before [interpolate $rows [expr {$edge - 0.1e-9}]]
    set after [interpolate $rows $end]
    set step [expr {$after - $before}]
    check {abs($step) > 0.3} "the output moved only $step V after the edge at $edge s"
    set sign [expr {$step > 0 ? 1 : -1}]
    set level20 [expr {$sign * ($before + 0.2 * $step)}]
    set level60 [expr {$sign * ($before + 0.6 * $step)}]
    set k60 -1
    for {set k 1} {$k < [llength $rows]} {incr k} {
        lassign [lindex $rows $k] time value
        if {$time > $edge + 0.4e-9 && $sign * $value >= $level60} {
            set k60 $k
            break
        }
    }
    check {$k60 > 0} "no 60 percent crossing after the edge at $edge s"
    set t60 [crossing $rows $k60 $sign $level60]
    set t20 -1
    for {set k $k60} {$k > 0} {incr k -1} {
        if {$sign * [lindex $rows $k-1 1] < $level20 && $sign * [lindex $rows $k 1] >= $level20} {
            set t20 [crossing $rows $k $sign $level20]
            break
        }
    }
    check {$t20 > $edge} "no 20 percent crossing after the edge at $edge s"
    return [expr {0.4 * abs($step) / ($t60 - $t20)}]
}

# time where the signed waveform crosses level between rows k-1 and k
proc ::measure::crossing {rows k sign level} {
    lassign [lindex $rows $k-1] time0 value0
    lassign [lindex $rows $k] time1 value1
    set value0 [expr {$sign * $value0}]
    set value1 [expr {$sign * $value1}]
    if {$value1 == $value0} {
        return $time1
    }
    return [expr {$time0 + ($time1 - $time0) * ($level - $value0) / ($value1 - $value0)}]
}

# White floor at 1 MHz, and K of K/f fitted in log form a decade and more below the corner,
# where the density squared falls through twice the white level.
proc ::measure::noise_fit {name path} {
    set rows [lsort -real -index 0 [read_table $path]]
    set floor -1
    foreach row $rows {
        lassign $row frequency density
        if {$frequency >= 1e6} {
            set floor [expr {$density * $density}]
            set floor_frequency $frequency
            break
        }
    }
    check {$floor > 0} "no noise point at 1 MHz"

    # The 1 MHz point still holds K/f of flicker, so the white level and K are fitted
    # again once K is known.
    set white $floor
    foreach pass {1 2} {
        set corner -1
        foreach row $rows {
            lassign $row frequency density
            if {$density * $density <= 2 * $white} {
                set corner $frequency
                break
            }
        }
        check {$corner > 0} "no flicker corner below 1 MHz"
        set sum 0
        set count 0
        foreach row $rows {
            lassign $row frequency density
            if {$frequency <= $corner / 10} {
                set flicker [expr {$density * $density - $white}]
                check {$flicker > 0} "flicker part not positive at $frequency Hz"
                set sum [expr {$sum + log($flicker * $frequency)}]
                incr count
            }
        }
        check {$count >= 5} "only $count noise points below a tenth of the corner at $corner Hz"
        set coefficient [expr {exp($sum / $count)}]
        set white [expr {$floor - $coefficient / $floor_frequency}]
        check {$white > 0} "no white floor left under the flicker at $floor_frequency Hz"
    }
    return [list $white $coefficient $corner]
}

# x1 and x2 at the strobes first to 255, from the deck (index, time, x1, x2, bit) or the

# CPU ticks (1/100 s) of this process and of every child it has waited for
proc ::measure::cpu_ticks {} {
    set file [open /proc/self/stat]
    set stat [read $file]
    close $file
    set fields [split [string trim [string range $stat [expr {[string last ")" $stat] + 2}] end]]]
    return [expr {[lindex $fields 11] + [lindex $fields 12] + [lindex $fields 13] + [lindex $fields 14]}]
}

# model testbench (index, x1, x2)
proc ::measure::strobe_states {path first} {
    if {![file readable $path]} {
        throw MEASURE "no strobe file $path"
    }
    set file [open $path]
    set lines [split [string trim [read $file]] \n]
    close $file
    set states {}
    foreach line $lines {
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] ni {3 5}} {
            throw MEASURE "unreadable line in $path: $line"
        }
        foreach value $row {
            if {![string is double -strict $value]} {
                throw MEASURE "unreadable line in $path: $line"
            }
        }
        if {[lindex $row 0] != $first + [llength $states]} {
            throw MEASURE "strobe [lindex $row 0] out of order in $path"
        }
        if {[llength $row] == 5} {
            lappend states [lrange $row 2 3]
        } else {
            lappend states [lrange $row 1 2]
        }
    }
    if {[llength $states] != 256 - $first} {
        throw MEASURE "[llength $states] strobes in $path"
    }
    return $states
}

# RMS of the difference of one column of two equally long lists of states
proc ::measure::rms_difference {states reference column} {
    if {[llength $states] != [llength $reference] || [llength $states] == 0} {
        throw MEASURE "[llength $states] states against [llength $reference]"
    }
    set sum 0.0
    foreach state $states other $reference {
        set sum [expr {$sum + ([lindex $state $column] - [lindex $other $column]) ** 2}]
    }
    return [expr {sqrt($sum / [llength $states])}]
}
