#!/usr/bin/env tclsh
# usage: tclsh model/parameters.tcl ?-offsets-only|-init-only? ?DIR?

set root [file normalize [file join [file dirname [info script]] ..]]
set blocks [file join $root model blocks]
source [file join $root model measure.tcl]
namespace import measure::*

proc fail {message} {
    puts stderr "parameters: $message"
    exit 1
}

# arguments and environment
set offsets_only 0
set init_only 0
set dir ""
foreach argument $argv {
    if {$argument eq "-offsets-only"} {
        set offsets_only 1
    } elseif {$argument eq "-init-only"} {
        set init_only 1
    } elseif {[string match -* $argument] || $dir ne ""} {
        fail "usage: tclsh model/parameters.tcl ?-offsets-only|-init-only? ?DIR?"
    } else {
        set dir $argument
    }
}
if {$dir eq ""} {
    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
        fail "no folder given and SIGNOFF_DIR is not set"
    }
    set dir $env(SIGNOFF_DIR)
}
foreach name {HEADER NETLIST CORNER VDD TEMP VREFP VREFN VCM} {
    if {![info exists env(SIGNOFF_$name)] || $env(SIGNOFF_$name) eq ""} {
        fail "SIGNOFF_$name is not set"
    }
}
foreach name {HEADER NETLIST} {
    if {![file readable $env(SIGNOFF_$name)]} {
        fail "cannot read $env(SIGNOFF_$name)"
    }
}
foreach name {VDD TEMP VREFP VREFN VCM} {
    if {![string is double -strict $env(SIGNOFF_$name)]} {
        fail "SIGNOFF_$name is not a number: $env(SIGNOFF_$name)"
    }
}
set header [file normalize $env(SIGNOFF_HEADER)]
set netlist [file normalize $env(SIGNOFF_NETLIST)]
file mkdir $dir
set dir [file normalize $dir]
set output [file join $dir params.txt]
file delete -force $output

# ngspice start-up file: one thread and the kit's OSDI models, found beside the header's model libraries
set osdi ""
set file [open $header]
set text [read $file]
close $file
foreach line [split $text \n] {
    if {[regexp {^\.lib\s+(\S+)/models/\S+} $line -> models]} {
        set osdi [file join $models osdi]
        break
    }
}
if {$osdi eq "" || [llength [glob -nocomplain -directory $osdi *.osdi]] == 0} {
    fail "no OSDI models found from the .lib lines of $header"
}
set init_dir [file join $dir spice]
file mkdir $init_dir
set file [open [file join $init_dir .spiceinit] w]
puts $file "set num_threads=1"
puts $file "set ng_nomodcheck"
puts $file "set norefvalue"
foreach library [lsort [glob -directory $osdi *.osdi]] {
    puts $file "osdi $library"
}
close $file
set env(SPICE_USERINIT_DIR) $init_dir
if {$init_only} {
    exit 0
}

# One deck a run: the corner's header, the cells and the deck body. Returns its result lines
# as a dict of lists. The log must show every analysis finished: ngspice carries on through
# a failed analysis or measure in a control section, so its errors are looked for here.
set cpu [dict create]
proc run_deck {name} {
    global dir header netlist blocks cpu env
    set deck [file join $dir $name.sp]
    set log [file join $dir $name.log]
    set file [open $deck w]
    puts $file "$name block deck at $env(SIGNOFF_CORNER)"
    puts $file ".include $header"
    puts $file ".include $netlist"
    puts $file ".include [file join $blocks $name.sp]"
    puts $file ".end"
    close $file
    file delete {*}[glob -nocomplain -directory $dir ${name}_*.txt]

    set start [measure::cpu_ticks]
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b $deck >& $log} message]
    cd $here
    dict set cpu $name [expr {([measure::cpu_ticks] - $start) / 100.0}]
    if {$status} {
        fail "$name: ngspice stopped ($message), see $log"
    }

    set file [open $log]
    set text [read $file]
    close $file
    set results [dict create]
    foreach line [split $text \n] {
        if {[regexp {^result\s+(\S+)\s+(.*)$} $line -> key values]} {
            dict lappend results $key [string trim $values]
            continue
        }
        if {[regexp -nocase {(^|\s)error|timestep too small|aborted|transient op|failed} $line]} {
            fail "$name: \"[string trim $line]\" in $log"
        }
    }
    if {![dict exists $results done]} {
        fail "$name: the deck did not finish, see $log"
    }
    return $results
}

# a table the measurements refuse ends the run like a failed deck
try {
    set corner_lines [list \
        "corner $env(SIGNOFF_CORNER)" \
        "temp_c $env(SIGNOFF_TEMP)" \
        "vref [expr {$env(SIGNOFF_VREFP) - $env(SIGNOFF_VREFN)}]" \
        "vcmo $env(SIGNOFF_VCM)"]
    set lines {}
    set figures {}

    # offset against code, both loops closed at dc
    set name offsets
    set results [run_deck offsets]
    set sweep [read_table [file join $dir offsets_sweep.txt]]
    set found [dict create]
    set cm_worst 0
    foreach row $sweep {
        lassign $row gray code offset cm_error
        if {abs($gray - round($gray)) < 1e-6} {
            check {abs($code - round($code)) < 0.01} "pins between logic levels at sweep point $gray"
            dict set found [expr {round($code)}] $offset
            set cm_worst [expr {max($cm_worst, abs($cm_error))}]
        }
    }
    set offsets {}
    foreach code [lsort -integer [dict keys $found]] {
        lappend offsets [list $code [dict get $found $code]]
    }
    check {[llength $offsets] == 64} "[llength $offsets] whole codes in the sweep"
    set code 0
    foreach entry $offsets {
        check {[lindex $entry 0] == $code} "codes out of order in the sweep"
        check {abs([lindex $entry 1]) < 0.1} "offset [lindex $entry 1] V at code $code"
        incr code
    }
    check {$cm_worst <= 0.05} "output common mode [format %.1f [expr {1e3 * $cm_worst}]] mV from VCMO"
    check {[dict exists $results lone] && [llength [dict get $results lone]] == 1} "lone operating point missing"
    foreach lone [dict get $results lone] {
        lassign $lone code offset cm_error
        set code [expr {round($code)}]
        set swept [lindex $offsets $code 1]
        check {abs($offset - $swept) <= 5e-6} "code $code: sweep $swept V, lone operating point $offset V"
    }
    set first [lindex $offsets 0 1]
    set last [lindex $offsets 63 1]
    # a table that falls with the code is a result, which the calibration then shows
    foreach entry $offsets {
        check {abs([lindex $entry 1]) < 0.1} "offset of [lindex $entry 1] V at code [lindex $entry 0]"
    }
    foreach entry $offsets {
        lappend lines [format "offset %d %.6e" {*}$entry]
    }
    lappend lines [format "offset_cm_error %.4e" $cm_worst]
    dict set figures offset_mid_mv [expr {1e3 * [lindex $offsets 32 1]}]
    dict set figures offset_step_mv [expr {1e3 * ($last - $first) / 63}]
    dict set figures offset_cm_error_mv [expr {1e3 * $cm_worst}]
    set file [open [file join $dir offsets.log]]
    dict set figures offset_fresh_points [regexp -all {Starting dynamic gmin stepping} [read $file]]
    close $file

    if {!$offsets_only} {
        # capacitors of the signal path
        set name capacitors
        set results [run_deck capacitors]
        set capacitors {}
        foreach {key units} {cs1 4 ci1 24 cs2 3 cd2 1 ci2 4 cload1 2} {
            set nominal [expr {$units * 0.3e-12}]
            lappend capacitors [format "%s %.5e" $key [number $results $key [list [expr {0.75 * $nominal}] [expr {1.25 * $nominal}]]]]
        }

        # both op-amps in their integrator loops, phase 2 held
        set opamps {}
        foreach {stage beta_bounds} {1 {0.5 1.0} 2 {0.2 0.8}} {
            set name ota$stage
            set results [run_deck ota$stage]
            check {abs([number $results cm_error]) <= 0.05} "output common mode [number $results cm_error] V from VCMO"
            check {[number $results tran_end] >= 242.9e-9} "the step response stopped at [number $results tran_end] s"
            set ugf [number $results ugf {1e6 500e6}]
            set beta [number $results beta $beta_bounds]
            lassign [gain_table $name [file join $dir ota${stage}_dc.txt]] peak table
            check {$peak >= 100 && $peak <= 1e6} "peak gain $peak"
            set ac_gain [expr {pow(10, [number $results ac_gain_db] / 20.0)}]
            set dc_gain [interpolate [lsort -real -index 0 [lmap point $table {lrange $point 0 1}]] 0]
            check {abs($dc_gain / $ac_gain - 1) <= 0.1} "dc sweep gain $dc_gain at zero output against $ac_gain at 10 Hz"
            set rows [read_table [file join $dir ota${stage}_tran.txt]]
            set rise [slope $name $rows 5e-9 124.5e-9]
            set fall [slope $name $rows 124.6e-9 243e-9]
            foreach value [list $rise $fall] {
                check {$value >= 1e6 && $value <= 1e10} "slew rate $value V/s"
            }
            set low [number $results range_low {0.05 0.55}]
            set high [number $results range_high [list 0.65 $env(SIGNOFF_VDD)]]
            lassign [noise_fit $name [file join $dir ota${stage}_noise.txt]] white flicker noise_corner
            check {$white >= 1e-18 && $white <= 1e-13} "white noise $white V2/Hz"
            check {$flicker >= 1e-15 && $flicker <= 1e-8} "flicker coefficient $flicker V2"

            set block {}
            foreach point $table {
                lappend block [format "gain%d %.5f %.5g" $stage [lindex $point 0] [lindex $point 1]]
            }
            lappend block [format "ugf%d %.5e" $stage $ugf]
            lappend block [format "beta%d %.5f" $stage $beta]
            lappend block [format "slew%d_pos %.5e" $stage $rise]
            lappend block [format "slew%d_neg %.5e" $stage $fall]
            lappend block [format "range%d_low %.5f" $stage $low]
            lappend block [format "range%d_high %.5f" $stage $high]
            lappend block [format "noise%d_white %.5e" $stage $white]
            lappend block [format "noise%d_flicker %.5e" $stage $flicker]
            dict set opamps $stage $block

            dict set figures gain${stage}_peak_db [expr {20 * log10($peak)}]
            dict set figures ugf${stage}_mhz [expr {$ugf / 1e6}]
            dict set figures beta$stage $beta
            dict set figures slew${stage}_pos_v_per_us [expr {$rise / 1e6}]
            dict set figures slew${stage}_neg_v_per_us [expr {$fall / 1e6}]
            dict set figures range${stage}_low_mv [expr {1e3 * $low}]
            dict set figures range${stage}_high_mv [expr {1e3 * $high}]
            dict set figures noise${stage}_white_nv [expr {1e9 * sqrt($white)}]
            dict set figures noise${stage}_corner_khz [expr {$noise_corner / 1e3}]
            dict set figures noise${stage}_flicker_band_uv2 [expr {1e12 * $flicker * log(7812.5 / 30)}]
        }

        # comparator offset by bisection
        set name comparator
        set results [run_deck comparator]
        set comparator [number $results offset {-0.04 0.04}]
        dict set figures comparator_offset_mv [expr {1e3 * $comparator}]

        set lines [concat $capacitors [dict get $opamps 1] [dict get $opamps 2] \
            [list [format "comparator_offset %.5e" $comparator]] $lines]
    }
} trap MEASURE message {
    fail $message
}

# the file appears only once every figure is in
set file [open $output.part w]
puts $file [join [concat $corner_lines $lines] \n]
close $file
file rename -force $output.part $output

dict for {deck seconds} $cpu {
    puts [format "cpu_%s_s = %.2f" $deck $seconds]
}
dict for {figure value} $figures {
    puts [format "%s = %.6g" $figure $value]
}
