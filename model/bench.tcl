#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model sinefit.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
    if {![info exists env($name)]} {
        puts stderr "model bench: $name is not set"
        exit 1
    }
}
set work $env(SIGNOFF_DIR)

# 65 cycles in 2^17 samples after a start-up of 1024 clocks
set record 131072
set skip 1024
set frequency [expr {65 * 2e6 / $record}]

proc run {args} {
    if {[catch {exec {*}$args 2>@1} output]} {
        puts stderr $output
        error "failed: [lindex $args 0]"
    }
    return $output
}

proc figure {text name} {
    if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
        error "no $name in the output"
    }
    return $value
}

# block parameters at this corner
if {[catch {run tclsh [file join $root model parameters.tcl] $work} message]} {
    puts stderr $message
    exit 1
}
set params [file join $work params.txt]

# one value a key; the gain and offset tables are not needed here
set values [dict create]
set file [open $params]
foreach line [split [read $file] \n] {
    if {[llength $line] == 2} {
        dict set values {*}$line
    }
}
close $file

proc param {key} {
    global values
    if {![dict exists $values $key] || ![string is double -strict [dict get $values $key]]} {
        error "no $key in the block parameters"
    }
    return [dict get $values $key]
}

# model runs: the sine record with noise, the +0.2 V record from reset without it
set binary [file join $work model.vvp]
run iverilog -g2012 -o $binary [file join $root model alamid.sv] [file join $root model testbench.sv]

set sine_bits [file join $work sine.txt]
set clocks [expr {$record + $skip}]
set sine [run vvp -n $binary +params=$params +seed=1 +clocks=$clocks \
    +amplitude=0.4 +frequency=$frequency +record=$sine_bits]
set quiet [run vvp -n $binary +params=$params +clocks=$clocks \
    +amplitude=0.4 +frequency=$frequency +record=[file join $work quiet.txt]]
set step [run vvp -n $binary +params=$params +level=0.2 +clocks=256]

proc bits {path} {
    set file [open $path]
    set bits [split [string trim [read $file]] \n]
    close $file
    return $bits
}
set result [sinefit::measure_bits [bits $sine_bits] -fs 2e6 -fin $frequency -band 7812.5 \
    -skip $skip -spectrum [file join $work spectrum.txt]]
set quantization [sinefit::measure_bits [bits [file join $work quiet.txt]] -fs 2e6 \
    -fin $frequency -band 7812.5 -skip $skip]

# transistor record: the modulator deck on the cells of this corner
set deck [file join $work record.sp]
set out [open $deck w]
puts $out "modulator record for the model bench"
puts $out ".include $env(SIGNOFF_HEADER)"
puts $out ".include $env(SIGNOFF_NETLIST)"
set file [open [file join $root benches modulator.sp]]
gets $file
while {[gets $file line] >= 0} {
    if {[regexp {^\.include\s+(\S+)} $line -> path]} {
        # ota1 comes extracted with the cells
        if {[file tail $path] eq "ota1.sp"} {
            continue
        }
        set line ".include [file normalize [file join $root benches $path]]"
    }
    puts $out $line
}
close $file
close $out

# the start-up file that the block runs wrote: one thread and the kit's OSDI models
set env(SPICE_USERINIT_DIR) [file join $work spice]
cd $work
if {[catch {run ngspice -b $deck} transistor]} {
    puts stderr $transistor
    exit 1
}
set log [open [file join $work record.log] w]
puts $log $transistor
close $log

# figures
set ones_model [figure $step ones]
set ones_transistor [figure $transistor ones]

# range left at the peaks of each output on the sine
foreach stage {1 2} {
    set half [expr {[figure $sine x${stage}_peak] / 2}]
    set margin($stage) [expr {1e3 * min([param range${stage}_high] - [param vcmo] - $half,
                                         [param vcmo] - [param range${stage}_low] - $half)}]
}

puts "sndr_db = [format %.2f [dict get $result sndr_db]]"
puts "sfdr_db = [format %.2f [dict get $result sfdr_db]]"
puts "snr_db = [format %.2f [dict get $result snr_db]]"
puts "thd_db = [format %.2f [dict get $result thd_db]]"
puts "signal_dbfs = [format %.2f [dict get $result signal_dbfs]]"
puts "sqnr_db = [format %.2f [dict get $quantization sndr_db]]"

# noise budget in the band, estimates from .noise and kT/C, in uV2 at the input
set kelvin [expr {[param temp_c] + 273.15}]
set osr 128
set ktc [expr {4 * 1.380649e-23 * $kelvin / [param cs1] / $osr}]
set thermal [expr {2 * [param noise1_white] * acos(-1) / 2 * [param ugf1] / $osr}]
set flicker [expr {[param noise1_flicker] * log(7812.5 / 30.0)}]
puts "noise_ktc_uv2 = [format %.1f [expr {1e12 * $ktc}]]"
puts "noise_thermal_uv2 = [format %.1f [expr {1e12 * $thermal}]]"
puts "noise_flicker_uv2 = [format %.1f [expr {1e12 * $flicker}]]"
# block figures that the model runs on
foreach stage {1 2} {
    set slew [expr {min([param slew${stage}_pos], [param slew${stage}_neg])}]
    puts "slew${stage}_v_per_us = [format %.2f [expr {$slew / 1e6}]]"
    puts "ugf${stage}_mhz = [format %.2f [expr {[param ugf$stage] / 1e6}]]"
}
puts "comparator_offset_mv = [format %.3f [expr {1e3 * [param comparator_offset]}]]"

puts "ones_model = $ones_model"
puts "ones_transistor = $ones_transistor"
puts "ones_error = [expr {$ones_model - $ones_transistor}]"
puts "x1_peak_mv = [format %.1f [expr {1e3 * [figure $sine x1_peak]}]]"
puts "x2_peak_mv = [format %.1f [expr {1e3 * [figure $sine x2_peak]}]]"
puts "x1_margin_mv = [format %.1f $margin(1)]"
puts "x2_margin_mv = [format %.1f $margin(2)]"
puts "x1_clips = [figure $sine x1_clips]"
puts "x2_clips = [figure $sine x2_clips]"
