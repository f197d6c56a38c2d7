package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases parameters]
set scratch [file normalize [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build parameters_test]}]]
file mkdir $scratch
source [file join $root model measure.tcl]

source [file join $here report.tcl]

proc shown {value} {
    if {[string is double -strict $value]} {
        return [format %.6g $value]
    }
    return "\"$value\""
}

proc relative {problems_var label value expected tolerance} {
    upvar 1 $problems_var problems
    if {![string is double -strict $value] || abs($value / $expected - 1) > $tolerance} {
        lappend problems [format "%s %s, expected %.6g within %g %%" $label [shown $value] $expected [expr {100 * $tolerance}]]
    }
}

proc near {problems_var label value expected tolerance} {
    upvar 1 $problems_var problems
    if {![string is double -strict $value] || abs($value - $expected) > $tolerance} {
        lappend problems [format "%s %s, expected %.6g +- %g" $label [shown $value] $expected $tolerance]
    }
}

# Runs script in the caller's frame, which must raise an error and return no figure.
proc must_fail {name script} {
    set status [catch {uplevel 1 $script} message options]
    if {$status == 1} {
        set code [lindex [dict get $options -errorcode] 0]
        result $name {} "refused ($code): $message"
    } else {
        result $name [list "returned $message"] ""
    }
}

proc write_table {path header rows} {
    set file [open $path w]
    puts $file $header
    foreach row $rows {
        set text ""
        foreach value $row {
            append text [format "%.8e " $value]
        }
        puts $file $text
    }
    close $file
    return $path
}

# synthetic dc sweep

# Output against the input of vout = v tanh(gain vin / v), with v set apart for each
# side, so the incremental gain at an output vout is gain (1 - (vout / v)^2). The sweep
# walks the output in 121 even steps to 99 % of each side's limit, as the current
# sweep of the opamp decks does.
proc transfer {gain positive negative} {
    set rows {}
    for {set step -60} {$step <= 60} {incr step} {
        set limit [expr {$step < 0 ? $negative : $positive}]
        set vout [expr {0.99 * $limit * $step / 60.0}]
        set u [expr {$vout / $limit}]
        set vin [expr {$limit * 0.5 * log((1 + $u) / (1 - $u)) / $gain}]
        lappend rows [list [expr {$step * 1e-9}] $vout $vin]
    }
    return $rows
}

proc write_sweep {name rows} {
    global scratch
    return [write_table [file join $scratch $name.txt] " i-sweep         vout            vin" $rows]
}

proc expected_gain {gain positive negative vout} {
    set limit [expr {$vout < 0 ? $negative : $positive}]
    return [expr {$gain * (1 - ($vout / $limit) ** 2)}]
}

# table points as rising output against gain
proc curve {table} {
    return [lsort -real -index 0 [lmap point $table {lrange $point 0 1}]]
}

# Checks a gain table against the transfer: gain at zero and at +-0.5 V, and each end
# lying at the point where the gain falls through a tenth of its peak on its own side.
proc check_gain {problems_var measured gain positive negative} {
    upvar 1 $problems_var problems
    lassign $measured peak table
    relative problems peak $peak $gain 0.005
    set gains [curve $table]
    foreach vout {0.0 0.5 -0.5} {
        if {[catch {measure::interpolate $gains $vout} value]} {
            lappend problems "no gain at $vout V: $value"
            continue
        }
        relative problems "gain at $vout V" $value [expected_gain $gain $positive $negative $vout] 0.005
    }
    set step [expr {0.99 * max($positive, $negative) / 60}]
    foreach {side limit first second} [list low $negative 0 1 high $positive end end-1] {
        set edge [lindex $table $first]
        set inner [lindex $table $second]
        set sign [expr {$side eq "low" ? -1 : 1}]
        near problems "$side end" [lindex $edge 0] [expr {$sign * $limit * sqrt(0.9)}] $step
        if {[lindex $edge 1] >= $peak / 10 || [lindex $inner 1] < $peak / 10} {
            lappend problems "$side end at gain [lindex $edge 1] after [lindex $inner 1], peak $peak"
        }
    }
    for {set k 1} {$k < [llength $table]} {incr k} {
        if {[lindex $table $k 0] <= [lindex $table $k-1 0]} {
            lappend problems "output falls from [lindex $table $k-1 0] to [lindex $table $k 0] V in the table"
            break
        }
    }
}

proc gain_details {measured} {
    lassign $measured peak table
    return [format "peak %.1f, %d points from %.4f to %.4f V" $peak [llength $table] \
        [lindex $table 0 0] [lindex $table end 0]]
}

set gain 2775.0

foreach {name positive negative} {
    gain_symmetric 1.15 1.15
    gain_asymmetric 1.1 0.8
    gain_mirrored 0.8 1.1
} {
    set problems {}
    set details ""
    if {[catch {measure::gain_table $name [write_sweep $name [transfer $gain $positive $negative]]} measured]} {
        lappend problems "refused: $measured"
    } else {
        check_gain problems $measured $gain $positive $negative
        set details [gain_details $measured]
    }
    result $name $problems $details
}

# the same sweep read from its far end must give the same table
set problems {}
set details ""
set rows [transfer $gain 1.1 0.8]
if {[catch {measure::gain_table gain_forward [write_sweep gain_forward $rows]} forward]} {
    lappend problems "forward sweep refused: $forward"
} elseif {[catch {measure::gain_table gain_reverse [write_sweep gain_reverse [lreverse $rows]]} measured]} {
    lappend problems "refused: $measured"
} else {
    check_gain problems $measured $gain 1.1 0.8
    if {[curve [lindex $measured 1]] ne [curve [lindex $forward 1]]} {
        lappend problems "table differs from the forward sweep"
    }
    set details [gain_details $measured]
}
result gain_reverse_order $problems $details

# an inverting transfer has no positive gain to keep
set rows [lmap row [transfer $gain 1.1 0.8] {
    lassign $row current vout vin
    list $current $vout [expr {-$vin}]
}]
must_fail gain_inverted {measure::gain_table gain_inverted [write_sweep gain_inverted $rows]}

# synthetic step response

# Ramps at rise and fall V/s between -0.25 and 0.25 V, starting 0.2 ns after the edges at
# 5 ns and 124.6 ns, sampled every 0.1 ns to 243 ns as in the opamp decks. At each edge a
# triangular spike of spike times the step, 0.3 ns wide, stands for the feedthrough.
proc step_response {rise fall spike} {
    set rows {}
    for {set k 0} {$k <= 2430} {incr k} {
        set time [expr {$k * 1e-10}]
        if {$time < 124.6e-9} {
            set value [expr {min(0.25, -0.25 + $rise * max(0.0, $time - 5.2e-9))}]
            set since [expr {$time - 5e-9}]
            set direction 1
        } else {
            set value [expr {max(-0.25, 0.25 - $fall * max(0.0, $time - 124.8e-9))}]
            set since [expr {$time - 124.6e-9}]
            set direction -1
        }
        if {$since > 0 && $since < 0.3e-9} {
            set shape [expr {1 - abs($since - 0.15e-9) / 0.15e-9}]
            set value [expr {$value + $direction * $spike * 0.5 * $shape}]
        }
        lappend rows [list $time $value]
    }
    return $rows
}

foreach {name rise fall spike} {
    slope_known 10e6 7e6 -0.2
    slope_swapped 7e6 10e6 -0.2
    slope_spike_through_20 10e6 7e6 0.3
} {
    set problems {}
    set rows [step_response $rise $fall $spike]
    set measured {}
    foreach {label edge end expected} [list rise 5e-9 124.5e-9 $rise fall 124.6e-9 243e-9 $fall] {
        if {[catch {measure::slope $name $rows $edge $end} value]} {
            lappend problems "$label refused: $value"
            continue
        }
        relative problems $label $value $expected 0.01
        lappend measured [format "%s %.4g V/us" $label [expr {$value / 1e6}]]
    }
    result $name $problems [join $measured {, }]
}

must_fail slope_small_step {
    measure::slope slope_small_step [lmap row [step_response 10e6 7e6 -0.2] {
        list [lindex $row 0] [expr {0.5 * [lindex $row 1]}]
    }] 5e-9 124.5e-9
}
must_fail slope_short_record {
    measure::slope slope_short_record [lrange [step_response 10e6 7e6 -0.2] 0 1000] 5e-9 124.5e-9
}

# synthetic noise density

# sqrt(flicker / f + white) at 10 points a decade from 10 Hz to 10 MHz, as in the opamp decks
proc noise_rows {flicker white} {
    set rows {}
    for {set k 0} {$k <= 60} {incr k} {
        set frequency [expr {10.0 * 10 ** ($k / 10.0)}]
        lappend rows [list $frequency [expr {sqrt($flicker / $frequency + $white)}]]
    }
    return $rows
}

proc write_noise {name rows} {
    global scratch
    return [write_table [file join $scratch $name.txt] " frequency       density" $rows]
}

# The first case has the white level and K of the first opamp, with a corner near
# 70 kHz. The second has its corner at 5 kHz.
foreach {name flicker white} {
    noise_opamp_corner 2.96e-11 4.2e-16
    noise_low_corner 2e-12 4e-16
} {
    set problems {}
    set details ""
    if {[catch {measure::noise_fit $name [write_noise $name [noise_rows $flicker $white]]} measured]} {
        lappend problems "refused: $measured"
    } else {
        lassign $measured white_fit flicker_fit corner
        relative problems white $white_fit $white 0.02
        relative problems K $flicker_fit $flicker 0.02
        set expected_corner [expr {$flicker / $white}]
        if {$corner < $expected_corner / 1.26 || $corner > $expected_corner * 1.26} {
            lappend problems [format "corner %.4g Hz, expected %.4g Hz within a step of the sweep" $corner $expected_corner]
        }
        set details [format "white %.4g V2/Hz, K %.4g V2, corner %.4g Hz" $white_fit $flicker_fit $corner]
    }
    result $name $problems $details
}

# twice the K of the first opamp must read as twice
set problems {}
set fits {}
foreach {label flicker} {single 2.96e-11 double 5.92e-11} {
    if {[catch {measure::noise_fit noise_$label [write_noise noise_$label [noise_rows $flicker 4.2e-16]]} measured]} {
        lappend problems "$label refused: $measured"
        continue
    }
    relative problems "K $label" [lindex $measured 1] $flicker 0.02
    lappend fits [lindex $measured 1]
}
set details ""
if {[llength $fits] == 2} {
    set ratio [expr {[lindex $fits 1] / [lindex $fits 0]}]
    relative problems ratio $ratio 2.0 0.02
    set details [format "K %.4g and %.4g V2, ratio %.4f" {*}$fits $ratio]
}
result noise_double_flicker $problems $details

# a sweep read from 10 MHz down must give the same figures or none
set problems {}
set rows [noise_rows 2.96e-11 4.2e-16]
if {[catch {measure::noise_fit noise_forward [write_noise noise_forward $rows]} forward]} {
    lappend problems "rising sweep refused: $forward"
    set details ""
} elseif {![catch {measure::noise_fit noise_falling [write_noise noise_falling [lreverse $rows]]} measured]} {
    foreach label {white K corner} value $measured expected $forward {
        relative problems $label $value $expected 1e-6
    }
    set details [format "white %.4g V2/Hz, K %.4g V2, corner %.4g Hz" {*}$measured]
} else {
    set details "refused: $measured"
}
result noise_falling_order $problems $details

must_fail noise_no_1mhz {
    measure::noise_fit noise_no_1mhz [write_noise noise_no_1mhz [lrange [noise_rows 2.96e-11 4.2e-16] 0 49]]
}
must_fail noise_few_points {
    measure::noise_fit noise_few_points [write_noise noise_few_points [lmap k {0 10 20 30 40 50 60} {
        lindex [noise_rows 2.96e-11 4.2e-16] $k
    }]]
}

# tables that must be refused

must_fail missing_file {measure::read_table [file join $scratch no_such_table.txt]}
must_fail empty_file {measure::read_table [file join $cases empty.txt]}
must_fail header_only {measure::read_table [file join $cases header_only.txt]}
must_fail one_row {measure::read_table [file join $cases one_row.txt]}
must_fail gain_one_row {measure::gain_table gain_one_row [file join $cases one_row.txt]}
must_fail gain_few_points {
    measure::gain_table gain_few_points [write_sweep gain_few_points [lrange [transfer $gain 1.1 0.8] 55 65]]
}

# Corrupted copies of a sweep that passes: a letter O for a zero, a value lost from
# a row and the nan that ngspice writes for a failed point, each in the kept range.
set rows [transfer $gain 1.1 0.8]
set path [write_sweep gain_garbled $rows]
set file [open $path]
set lines [split [read $file] \n]
close $file
set line [lindex $lines 60]
foreach {name text} [list \
    gain_garbled_digit [regsub {0(\d*e)} $line {O\1}] \
    gain_short_row [join [lrange [regexp -all -inline {\S+} $line] 0 1]] \
    gain_nan [join [lreplace [regexp -all -inline {\S+} $line] 1 1 nan]] \
] {
    set file [open [file join $scratch $name.txt] w]
    puts -nonewline $file [join [lreplace $lines 60 60 $text] \n]
    close $file
    must_fail $name {measure::gain_table $name [file join $scratch $name.txt]}
}

set rows [noise_rows 2.96e-11 4.2e-16]
set path [write_noise noise_garbled $rows]
set file [open $path]
set lines [split [read $file] \n]
close $file
set file [open $path w]
puts -nonewline $file [join [lreplace $lines 20 20 [string map {e- E_} [lindex $lines 20]]] \n]
close $file
must_fail noise_garbled {measure::noise_fit noise_garbled $path}

# helpers

set problems {}
set rows {{0 1.0} {1 3.0} {3 -1.0}}
foreach {x expected} {0.5 2.0 2 1.0 3 -1.0} {
    if {[catch {measure::interpolate $rows $x} value]} {
        lappend problems "at $x refused: $value"
    } else {
        near problems "at $x" $value $expected 1e-12
    }
}
result interpolate $problems "midpoints of two segments and the last point"
must_fail interpolate_outside {measure::interpolate $rows 3.5}

set name helpers
set results [dict create ugf {1.5e7} beta {garbled} ac_gain_db {68.9 70.1}]
set problems {}
foreach {key bounds expected} {ugf {1e6 500e6} 1.5e7 ac_gain_db {} 68.9} {
    if {[catch {measure::number $results $key $bounds} value]} {
        lappend problems "$key refused: $value"
    } else {
        near problems $key $value $expected 0
    }
}
result number $problems "value in bounds, first of two results"
must_fail number_missing {measure::number $results range_low}
must_fail number_garbled {measure::number $results beta}
must_fail number_outside {measure::number $results ugf {1e6 10e6}}

summary parameters
