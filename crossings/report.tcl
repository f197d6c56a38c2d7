# writes doc/crossings.rst from the logs of make crossings
lassign $argv folder

proc rst_cell {text} {
    return [string map {* \\* | \\|} $text]
}

set logs [lsort [glob -nocomplain -directory $folder *.log]]
if {[llength $logs] == 0} {
    puts stderr "no crossing logs in $folder"
    exit 1
}

puts "Crossings"
puts "========="
puts ""
puts "These runs are made by ``make crossings`` outside CI, on the schematic, at the corners that the three corners of CI leave out."
puts "The file is written by crossings/report.tcl from the logs of that run; edit the script, not the file."
puts "Each block's shortest bench runs at the five crossings below, and the whole-modulator benches that CI runs at one corner run at the other two."
puts ""
puts "=============  =======  ======  ======  =========="
puts "corner         process  supply  temp    passives"
puts "=============  =======  ======  ======  =========="
puts "slow_hot       ss       1.08 V  125 C   wcs"
puts "fast_cold      ff       1.32 V  -40 C   bcs"
puts "fast_hot_low   ff       1.08 V  125 C   bcs"
puts "slow_bcs       ss       1.08 V  -40 C   bcs"
puts "fast_wcs       ff       1.32 V  125 C   wcs"
puts "=============  =======  ======  ======  =========="
puts ""
puts ".. list-table::"
puts "   :header-rows: 1"
puts "   :widths: 12 12 76"
puts ""
puts "   * - Bench"
puts "     - Corner"
puts "     - Result"

foreach log $logs {
    lassign [split [file rootname [file tail $log]] .] bench corner
    set channel [open $log]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set result {}
    foreach line $lines {
        if {[regexp {^row (\S+), (met|missed)[^:]*: (.*)$} $line -> row status rest]} {
            lappend result "$row $status: $rest"
        } elseif {[regexp "^$bench $corner: (.*)$" $line -> figures] && ![regexp {^\w+=} $figures]} {
            lappend result "run failed: $figures"
        }
    }
    if {[llength $result] == 0} {
        set result [list "no row printed, see the log: [lindex $lines end]"]
    }
    puts "   * - $bench"
    puts "     - $corner"
    set first 1
    foreach item $result {
        puts "     [expr {$first ? "- *" : "  *"}] [rst_cell $item]"
        set first 0
    }
}

# tracking rz against the fixed rppd of its tt value
proc figure {log name} {
    if {![file exists $log]} {
        return "no run"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {[regexp "(?:^|\[ ,:\])$name=(\[-0-9.e+\]+)" $text -> value]} {
        return [format %.3g $value]
    }
    return "not measured"
}

puts ""
puts "Tracking Rz against a fixed rppd"
puts "--------------------------------"
puts ""
puts "ota1_loop runs once with the triode Rz devices of the design and once on a copy of the tree patched with crossings/fixed_rz.patch, which puts in fixed rppd resistors of the Ron that the triode devices have at tt."
puts ""
puts ".. list-table::"
puts "   :header-rows: 1"
puts ""
puts "   * - Corner"
puts "     - Ron gm, triode"
puts "     - Ron gm, rppd"
puts "     - Phase margin, triode (deg)"
puts "     - Phase margin, rppd (deg)"
foreach corner {tt slow_cold fast_hot slow_hot fast_cold fast_hot_low slow_bcs fast_wcs} {
    set tracking [file join $folder ota1_loop.$corner.log]
    set fixed [file join $folder ota1_loop_fixed_rz.$corner.log]
    puts "   * - $corner"
    puts "     - [figure $tracking rz_gm]"
    puts "     - [figure $fixed rz_gm]"
    puts "     - [figure $tracking pm_deg]"
    puts "     - [figure $fixed pm_deg]"
}
