#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "calibration bench: SIGNOFF_DIR is not set"
    exit 1
}
set work $env(SIGNOFF_DIR)

proc run {args} {
    if {[catch {exec {*}$args 2>@1} output]} {
        puts stderr $output
        exit 1
    }
    return $output
}

# offset of the first op-amp at every code, on transistors; the block script fails a sample
# whose output common mode leaves VCMO by more than 50 mV at any code
run tclsh [file join $root model parameters.tcl] -offsets-only $work
set params [file join $work params.txt]

set file [open $params]
set cm_error {}
foreach line [split [read $file] \n] {
    if {[lindex $line 0] eq "offset_cm_error"} {
        set cm_error [lindex $line 1]
    }
}
close $file
if {![string is double -strict $cm_error]} {
    puts stderr "calibration bench: no offset_cm_error in $params"
    exit 1
}

# the search on the model, with the kT/C noise of its sampling
set seed [expr {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne "" ? $env(SIGNOFF_SEED) : 1}]
set binary [file join $work calibration.vvp]
run iverilog -g2012 -o $binary [file join $root model alamid.sv] \
    [file join $root rtl calibration.sv] [file join $root model calibration_tb.sv]
set output [run vvp -n $binary +params=$params +seed=$seed]

foreach name {code offset_mv offset_before_mv} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value] || ![string is double -strict $value]} {
        puts stderr "calibration bench: no $name from the search\n$output"
        exit 1
    }
    puts "$name = $value"
}
puts "cm_error_mv = [format %.2f [expr {1e3 * $cm_error}]]"
