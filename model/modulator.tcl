#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model sinefit.tcl]
source [file join $root model measure.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
    if {![info exists env($name)]} {
        puts stderr "modulator bench: $name is not set"
        exit 1
    }
}
set work [file normalize $env(SIGNOFF_DIR)]

# 65 cycles in 2^17 samples after a start-up of 1024 clocks
set record 131072
set skip 1024
set frequency [expr {65 * 2e6 / $record}]

proc fail {message} {
    puts stderr "modulator bench: $message"
    exit 1
}

proc run {args} {
    if {[catch {exec {*}$args 2>@1} output]} {
        puts stderr $output
        fail "[lindex $args 0] stopped"
    }
    return $output
}

proc figure {text name} {
    if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
        fail "no $name in the output"
    }
    return $value
}

proc slurp {path} {
    if {![file readable $path]} {
        fail "no $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc states {path first} {
    if {[catch {measure::strobe_states $path $first} result]} {
        fail $result
    }
    return $result
}

# transistor record: the modulator deck on the cells of this corner, with the block runs'
# start-up file (one thread and the kit's OSDI models)
set start [measure::cpu_ticks]
run tclsh [file join $root model parameters.tcl] -init-only $work
set deck [file join $work record.sp]
set out [open $deck w]
puts $out "modulator record at $env(SIGNOFF_CORNER)"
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

set env(SPICE_USERINIT_DIR) [file join $work spice]
set transistor_strobes [file join $work strobes.txt]
file delete $transistor_strobes
set here [pwd]
cd $work
set status [catch {exec ngspice -b $deck >& [file join $work record.log]} message]
cd $here
set transistor [slurp [file join $work record.log]]
if {$status} {
    puts stderr $transistor
    fail "the transistor record stopped ($message)"
}
# ngspice carries on through a failed analysis or measure in a control section
foreach line [split $transistor \n] {
    if {[regexp -nocase {(^|\s)error|timestep too small|aborted|failed} $line]} {
        fail "\"[string trim $line]\" in the transistor record"
    }
}
set cpu_record [expr {([measure::cpu_ticks] - $start) / 100.0}]

foreach name {ones density decision_errors x2_min_mv cm1_reset_mv cm2_reset_mv
              sum1_clocks sum2_clocks power_mw sum2_cm_mv} {
    puts "$name = [figure $transistor $name]"
}
foreach line [split $transistor \n] {
    if {[string match "decision at *" $line]} {
        puts $line
    }
}
set transistor_states [lrange [states $transistor_strobes -1] 1 end]

# block parameters at this corner
set start [measure::cpu_ticks]
set blocks [run tclsh [file join $root model parameters.tcl] $work]
set cpu_blocks [expr {([measure::cpu_ticks] - $start) / 100.0}]
set params [file join $work params.txt]

# one value a key; the gain and offset tables are not needed here
set values [dict create]
foreach line [split [slurp $params] \n] {
    if {[llength $line] == 2} {
        dict set values {*}$line
    }
}

proc param {key} {
    global values
    if {![dict exists $values $key] || ![string is double -strict [dict get $values $key]]} {
        fail "no $key in the block parameters"
    }
    return [dict get $values $key]
}

# Model runs: the sine record with noise and without, and the +0.2 V record from reset
# without it, first running free for its ones, then following the transistor record. Left
# free, the two loops part at the first decision taken on a few millivolts of x2, and from
# there on x1 and x2 differ by as much as they swing, whatever the model's error. Following,
# the model starts each clock from the state and the decision of the record at the strobe
# before, so each strobe compares one clock of the model with one clock of the transistors.
set start [measure::cpu_ticks]
set binary [file join $work model.vvp]
run iverilog -g2012 -o $binary [file join $root model alamid.sv] [file join $root model testbench.sv]

set sine_bits [file join $work sine.txt]
set quiet_bits [file join $work quiet.txt]
set model_strobes [file join $work model_strobes.txt]
set clocks [expr {$record + $skip}]
set sine [run vvp -n $binary +params=$params +seed=1 +clocks=$clocks \
    +amplitude=0.4 +frequency=$frequency +record=$sine_bits]
set quiet [run vvp -n $binary +params=$params +clocks=$clocks \
    +amplitude=0.4 +frequency=$frequency +record=$quiet_bits]
set step [run vvp -n $binary +params=$params +level=0.2 +clocks=256]
run vvp -n $binary +params=$params +level=0.2 +clocks=256 +follow=$transistor_strobes \
    +strobes=$model_strobes
set cpu_model [expr {([measure::cpu_ticks] - $start) / 100.0}]

proc bits {path} {
    return [split [string trim [slurp $path]] \n]
}
set start [measure::cpu_ticks]
set result [sinefit::measure_bits [bits $sine_bits] -fs 2e6 -fin $frequency -band 7812.5 \
    -skip $skip -spectrum [file join $work spectrum.txt]]
set quantization [sinefit::measure_bits [bits $quiet_bits] -fs 2e6 \
    -fin $frequency -band 7812.5 -skip $skip]
set cpu_fit [expr {([measure::cpu_ticks] - $start) / 100.0}]

# model against the record, strobe by strobe
set model_states [states $model_strobes 0]
set rms1 [measure::rms_difference $model_states $transistor_states 0]
set rms2 [measure::rms_difference $model_states $transistor_states 1]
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
puts "x1_rms_error_mv = [format %.2f [expr {1e3 * $rms1}]]"
puts "x2_rms_error_mv = [format %.2f [expr {1e3 * $rms2}]]"
puts "x1_peak_mv = [format %.1f [expr {1e3 * [figure $sine x1_peak]}]]"
puts "x2_peak_mv = [format %.1f [expr {1e3 * [figure $sine x2_peak]}]]"
puts "x1_margin_mv = [format %.1f $margin(1)]"
puts "x2_margin_mv = [format %.1f $margin(2)]"
puts "x1_clips = [figure $sine x1_clips]"
puts "x2_clips = [figure $sine x2_clips]"

foreach line [split $blocks \n] {
    if {[string match cpu_* $line]} {
        puts "block run $line"
    }
}
puts "cpu_record_s = [format %.1f $cpu_record]"
puts "cpu_blocks_s = [format %.1f $cpu_blocks]"
puts "cpu_model_s = [format %.1f $cpu_model]"
puts "cpu_fit_s = [format %.1f $cpu_fit]"
