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
