#!/usr/bin/env tclsh
# usage: tclsh doc/results.tcl LABEL ALAMID_RUN OTA1_RUN OTA1_SCHEMATIC_RUN
# Rewrites the results tables of doc/datasheet.rst from the values that signoff left in each
# run's spec/values.csv. LABEL names the run in the text.

set root [file normalize [file join [file dirname [info script]] ..]]
if {[llength $argv] != 4} {
    puts stderr "usage: tclsh doc/results.tcl LABEL ALAMID_RUN OTA1_RUN OTA1_SCHEMATIC_RUN"
    exit 1
}
lassign $argv label alamid_run ota1_run schematic_run
set corners {tt slow_cold fast_hot}

# source of each bench's figures, and of the modulator bench's model figures
set sources {
    calibration {model, offsets from the layout}
    cal_logic {logic, Icarus}
    cal_flow {logic, routed}
    ota1_loop layout ota1_noise layout trim layout bias layout trim_dac layout
    ota2_loop mixed modulator mixed startup mixed
    swing_positive mixed swing_negative mixed
    comparator schematic comparator_offset schematic clockgen schematic refgen schematic tgate schematic
}
set figure_sources {
    modulator.sndr_db model modulator.sfdr_db model
    modulator.x1_margin_mv model modulator.x2_margin_mv model
    modulator.slew1_v_per_us model modulator.slew2_v_per_us model
    modulator.ones_error {model, mixed}
    modulator.x1_rms_error_mv {model, mixed} modulator.x2_rms_error_mv {model, mixed}
}

proc slurp {path} {
    if {![file exists $path]} {
        puts stderr "results: missing $path"
        exit 1
    }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# rows of a configuration and its included limits, in file order
proc rows {config} {
    global root
    set text [slurp [file join $root $config]]
    set found {}
    if {[regexp -line {^include = "([^"]+)"} $text -> included]} {
        set found [rows $included]
    }
    foreach block [lrange [regexp -all -inline -indices {\[\[spec\]\]} $text] 0 end] {
        set start [lindex $block 1]
        set rest [string range $text [expr {$start + 1}] end]
        regexp {^(.*?)(\n\[|$)} $rest -> body
        set row [dict create min {} max {} unit {} corners {} samples {} stretch false about {}]
        foreach line [split $body \n] {
            if {[regexp {^(\w+) = (.*)$} $line -> key value]} {
                dict set row $key [string trim $value {"}]
            }
        }
        lappend found $row
    }
    return $found
}

proc values {run} {
    set table {}
    foreach line [lrange [split [string trim [slurp [file join $run spec values.csv]]] \n] 1 end] {
        lassign [split $line ,] name where value
        dict lappend table $name [list $where $value]
    }
    return $table
}

# verdict of each row, in the order of the configuration, from signoff's own table
proc verdicts {run rows} {
    set found {}
    foreach line [split [slurp [file join $run spec table.md]] \n] {
        set fields [split [string map [list "\\|" \x01] $line] |]
        if {[llength $fields] < 9 || [string trim [lindex $fields 1]] in {Row ---}} {
            continue
        }
        set about [string map [list \x01 |] [string trim [lindex $fields 1]]]
        lappend found [list $about [string trim [lindex $fields 8]] \
            [string trim [lindex $fields 3]] [string trim [lindex $fields 5]]]
    }
    if {[llength $found] != [llength $rows]} {
        puts stderr "results: [llength $found] rows in the table of $run against [llength $rows] configured"
        exit 1
    }
    set verdicts {}
    foreach pair $found row $rows {
        if {[lindex $pair 0] ne [dict get $row about]} {
            puts stderr "results: row [dict get $row name] is not where the table of $run has it"
            exit 1
        }
        lappend verdicts [lrange $pair 1 end]
    }
    return $verdicts
}

proc number {value} {
    if {abs($value) >= 100} {
        return [format %.1f $value]
    }
    return [format %.3g $value]
}

# one cell: the figure at a corner, or the spread of its samples
proc cell {table name corner} {
    if {![dict exists $table $name]} {
        return {}
    }
    set plain {}
    set samples {}
    foreach pair [dict get $table $name] {
        lassign $pair where value
        if {$where eq $corner} {
            set plain $value
        } elseif {[string match "$corner sample *" $where]} {
            lappend samples $value
        }
    }
    if {[llength $samples] > 0} {
        set samples [lsort -real $samples]
        return "[number [lindex $samples 0]] to [number [lindex $samples end]] ([llength $samples])"
    }
    if {$plain eq {}} {
        return {}
    }
    return [number $plain]
}

proc limit {row} {
    set parts {}
    if {[dict get $row min] ne {}} {
        lappend parts "at least [dict get $row min]"
    }
    if {[dict get $row max] ne {}} {
        lappend parts "at most [dict get $row max]"
    }
    set text [join $parts ", "]
    if {[dict get $row unit] ne {}} {
        append text " [dict get $row unit]"
    }
    if {[dict exists $row statistic]} {
        append text " ([dict get $row statistic])"
    }
    if {[dict get $row stretch]} {
        append text " (stretch)"
    }
    return $text
}

proc grid {header lines} {
    set out ".. list-table::\n   :header-rows: 1\n\n"
    foreach line [linsert $lines 0 $header] {
        set first 1
        foreach field $line {
            append out [expr {$first ? "   * - " : "     - "}] $field \n
            set first 0
        }
    }
    return $out
}

# modulator rows
set table [values $alamid_run]
set lines {}
set rows [rows signoff/alamid.toml]
foreach row $rows verdict [verdicts $alamid_run $rows] {
    lassign $verdict status worst where
    set name [dict get $row name]
    set figure [dict get $row figure]
    set bench [lindex [split $figure .] 0]
    if {[dict exists $figure_sources $figure]} {
        set source [dict get $figure_sources $figure]
    } else {
        set source [expr {[dict exists $sources $bench] ? [dict get $sources $bench] : "?"}]
    }
    set line [list [dict get $row about] [limit $row] $source]
    foreach corner $corners {
        lappend line [cell $table $name $corner]
    }

    # a statistic over samples is judged at its worst corner only
    if {[dict exists $row statistic] && $worst ne {}} {
        set line [lreplace $line 3 5 {} {} {}]
        set index [lsearch $corners [lindex [split $where ,] 0]]
        set line [lreplace $line [expr {3 + $index}] [expr {3 + $index}] \
            "[number $worst] (worst, [string trim [lindex [split $where ,] 1]])"]
    }
    lappend line $status
    lappend lines $line
}
set modulator [grid {row limit source tt slow_cold fast_hot status} $lines]

# first op-amp rows, extracted and schematic
set extracted [values $ota1_run]
set schematic [values $schematic_run]
set lines {}
foreach row [rows signoff/ota1.toml] {
    set name [dict get $row name]
    set line [list [dict get $row about] [limit $row]]
    foreach corner $corners {
        lappend line [cell $schematic $name $corner] [cell $extracted $name $corner]
    }
    lappend lines $line
}
set opamp [grid {row limit "tt schematic" "tt layout" "slow_cold schematic" "slow_cold layout"
    "fast_hot schematic" "fast_hot layout"} $lines]

# noise budget in the band from the modulator bench's own figures, in uV2 at the input
proc printed {run corner name} {
    set text [slurp [file join $run spec modulator $corner command.log]]
    if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
        puts stderr "results: no $name in the modulator bench log at $corner"
        exit 1
    }
    return $value
}

set signal 0.08e12
set lines {}
foreach {title name} {
    quantization sqnr_db
    "kT/C of Cs1" noise_ktc_uv2
    "first op-amp, white" noise_thermal_uv2
    "first op-amp, flicker" noise_flicker_uv2
} {
    set line [list $title]
    foreach corner $corners {
        set value [printed $alamid_run $corner $name]
        if {$name eq "sqnr_db"} {
            set value [expr {$signal / pow(10, $value / 10.0)}]
        }
        lappend line [format %.0f $value]
    }
    lappend lines $line
}
foreach {title name} {"SNR, noisy model" snr_db "THD, noisy model" thd_db "SNDR, noisy model" sndr_db} {
    set line [list "$title (dB)"]
    foreach corner $corners {
        lappend line [format %.1f [printed $alamid_run $corner $name]]
    }
    lappend lines $line
}
set noise [grid {"source (uV2 in the band)" tt slow_cold fast_hot} $lines]

proc replace {text marker body} {
    set begin ".. $marker begin\n"
    set end ".. $marker end\n"
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} {
        puts stderr "results: no $marker markers in the datasheet"
        exit 1
    }
    return "[string range $text 0 [expr {$first + [string length $begin] - 1}]]$body[string range $text $last end]"
}

# rewrite the marked parts of the datasheet
set path [file join $root doc datasheet.rst]
set text [slurp $path]
set body "\nThe tables below are written by doc/results.tcl from $label.\n"
append body "A range gives the least and greatest of the mismatch samples, with their count in parentheses.\n\n"
append body $modulator "\n"
append body "First op-amp rows side by side: the extracted layout from the same run, and the schematic from "
append body "``signoff sim signoff/ota1.toml ota1_loop --schematic`` (``make datasheet``), whose drawn cells carry no wire estimates.\n\n" $opamp "\n"
set text [replace $text results $body]
set text [replace $text noise "\nWritten by doc/results.tcl from $label.\n\n$noise\n"]
set file [open $path w]
puts -nonewline $file $text
close $file
