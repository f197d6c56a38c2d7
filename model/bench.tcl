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

proc param {path key} {
    set file [open $path]
    set found {}
    foreach line [split [read $file] \n] {
        if {[lindex $line 0] eq $key} {
            set found [lindex $line 1]
        }
    }
    close $file
    if {![string is double -strict $found]} {
        error "no $key in $path"
    }
    return $found
}

# block parameters at this corner
if {[catch {run tclsh [file join $root model parameters.tcl] $work} message]} {
    puts stderr $message
    exit 1
}
set params [file join $work params.txt]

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

set init [file join $work init]
file mkdir $init
set out [open [file join $init .spiceinit] w]
puts $out "set num_threads=1\nset ng_nomodcheck"
foreach model {mosvar psp103 psp103_nqs r3_cmc} {
    puts $out "osdi $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/$model.osdi"
}
close $out
set env(SPICE_USERINIT_DIR) $init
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
set vcmo [param $params vcmo]
set x1_margin [expr {1e3 * ([param $params range1_high] - $vcmo - [figure $sine x1_peak] / 2)}]
set x1_margin [expr {min($x1_margin, 1e3 * ($vcmo - [param $params range1_low] - [figure $sine x1_peak] / 2))}]
set x2_margin [expr {1e3 * ([param $params range2_high] - $vcmo - [figure $sine x2_peak] / 2)}]
set x2_margin [expr {min($x2_margin, 1e3 * ($vcmo - [param $params range2_low] - [figure $sine x2_peak] / 2))}]

puts "sndr_db = [format %.2f [dict get $result sndr_db]]"
puts "sfdr_db = [format %.2f [dict get $result sfdr_db]]"
puts "snr_db = [format %.2f [dict get $result snr_db]]"
puts "thd_db = [format %.2f [dict get $result thd_db]]"
puts "signal_dbfs = [format %.2f [dict get $result signal_dbfs]]"
puts "sqnr_db = [format %.2f [dict get $quantization sndr_db]]"

# noise budget in the band, estimates from .noise and kT/C, in uV2 at the input
set kelvin [expr {[param $params temp_c] + 273.15}]
set osr 128
set ktc [expr {4 * 1.380649e-23 * $kelvin / [param $params cs1] / $osr}]
set thermal [expr {2 * [param $params noise1_white] * acos(-1) / 2 * [param $params ugf1] / $osr}]
set flicker [expr {[param $params noise1_flicker] * log(7812.5 / 30.0)}]
puts "noise_ktc_uv2 = [format %.1f [expr {1e12 * $ktc}]]"
puts "noise_thermal_uv2 = [format %.1f [expr {1e12 * $thermal}]]"
puts "noise_flicker_uv2 = [format %.1f [expr {1e12 * $flicker}]]"
# block figures that the model runs on
foreach stage {1 2} {
    set slew [expr {min([param $params slew${stage}_pos], [param $params slew${stage}_neg])}]
    puts "slew${stage}_v_per_us = [format %.2f [expr {$slew / 1e6}]]"
    puts "ugf${stage}_mhz = [format %.2f [expr {[param $params ugf$stage] / 1e6}]]"
}
puts "comparator_offset_mv = [format %.3f [expr {1e3 * [param $params comparator_offset]}]]"

puts "ones_model = $ones_model"
puts "ones_transistor = $ones_transistor"
puts "ones_error = [expr {$ones_model - $ones_transistor}]"
puts "x1_peak_mv = [format %.1f [expr {1e3 * [figure $sine x1_peak]}]]"
puts "x2_peak_mv = [format %.1f [expr {1e3 * [figure $sine x2_peak]}]]"
puts "x1_margin_mv = [format %.1f $x1_margin]"
puts "x2_margin_mv = [format %.1f $x2_margin]"
puts "x1_clips = [figure $sine x1_clips]"
puts "x2_clips = [figure $sine x2_clips]"
