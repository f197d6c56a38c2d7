package require Tcl 8.6
package require math::fourier

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set tool [file join $root model sinefit.tcl]
set cases [file join $here cases sinefit]
set scratch [file normalize [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build sinefit_test]}]]
file mkdir $scratch
source $tool

set pi 3.14159265358979323846
set fs 2e6
set band 7812.5
set length 65536
source [file join $here report.tcl]

proc near {problems_var label value expected tolerance} {
    upvar 1 $problems_var problems
    if {![string is double -strict $value] || abs($value - $expected) > $tolerance} {
        lappend problems [format "%s %s, expected %.3f +- %g" $label $value $expected $tolerance]
    }
}

proc within {problems_var label value low high} {
    upvar 1 $problems_var problems
    if {![string is double -strict $value] || $value < $low || $value > $high} {
        lappend problems [format "%s %s, expected %g to %g" $label $value $low $high]
    }
}

proc figures {result} {
    set text {}
    foreach name {sndr_db snr_db thd_db sfdr_db signal_dbfs} {
        lappend text [format "%s %.3f" $name [dict get $result $name]]
    }
    return [join $text {, }]
}

proc db {ratio} {
    return [expr {10.0*log10($ratio)}]
}

# seeded sources

proc gauss {} {
    global pi
    return [expr {sqrt(-2.0*log(1.0 - rand()))*cos(2.0*$pi*rand())}]
}

proc add_tone {samples frequency amplitude phase} {
    global pi fs
    set step [expr {2.0*$pi*$frequency/$fs}]
    set index 0
    set out {}
    foreach value $samples {
        lappend out [expr {$value + $amplitude*cos($step*$index + $phase)}]
        incr index
    }
    return $out
}

# Shaped noise from 8.06 kHz (8 bins above the band edge) to fs/2, rising as
# sin^4 like the quantization noise of a second-order loop, 10 dB below full
# scale in all. It is synthesized as a periodic record of 2^17 points and cut
# to fewer, so half of its lines fall between the bins of the analysis and
# leak through any window with high sidelobes.
proc shaped_noise {count seed} {
    global pi fs
    expr {srand($seed)}
    set points 131072
    set first [expr {2*264}]
    set spectrum [lrepeat $points {0.0 0.0}]
    set total 0.0
    for {set k $first} {$k < $points/2} {incr k} {
        set shape [expr {sin($pi*$k/$points)**2}]
        set re [expr {$shape*[gauss]}]
        set im [expr {$shape*[gauss]}]
        lset spectrum $k [list $re $im]
        lset spectrum [expr {$points - $k}] [list $re [expr {-$im}]]
        set total [expr {$total + 2.0*($re*$re + $im*$im)}]
    }
    set scale [expr {$points*sqrt(0.1/$total)}]
    set noise {}
    foreach value [lrange [math::fourier::inverse_dft $spectrum] 0 $count-1] {
        lappend noise [expr {$scale*[lindex $value 0]}]
    }
    return $noise
}

# Nine tones of seeded frequency, phase and amplitude stand for the noise in
# the band. They lie 8 to 10 bins apart between 5.2 and 7.5 kHz, where the
# shaped noise of the loop lies, with amplitudes rising as f^2, and their
# powers add to exactly power. The power of a tone in the band is exact,
# which that of a random record is not. Returns the samples and the power
# of each tone.
proc band_noise {samples power seed} {
    global fs length
    expr {srand($seed)}
    set bin [expr {$fs/$length}]
    set tones {}
    set total 0.0
    for {set i 0} {$i < 9} {incr i} {
        set frequency [expr {(172 + 9*$i + rand())*$bin}]
        set amplitude [expr {($frequency/7812.5)**2*(0.5 + rand())}]
        lappend tones $frequency $amplitude [expr {6.283185307179586*rand()}]
        set total [expr {$total + 0.5*$amplitude*$amplitude}]
    }
    set scale [expr {sqrt($power/$total)}]
    set powers {}
    foreach {frequency amplitude phase} $tones {
        set samples [add_tone $samples $frequency [expr {$scale*$amplitude}] $phase]
        lappend powers [expr {0.5*($scale*$amplitude)**2}]
    }
    return [list $samples $powers]
}

# ideal second-order loop of the architecture (a1 = b1 = 1/4, a2 = 1/2,
# b2 = 1/4) with seeded initial states, one bit a clock
proc modulator {count frequency amplitude seed} {
    global pi fs
    expr {srand($seed)}
    set x1 [expr {0.1*(rand() - 0.5)}]
    set x2 [expr {0.1*(rand() - 0.5)}]
    set step [expr {2.0*$pi*$frequency/$fs}]
    set bits {}
    for {set n 0} {$n < $count} {incr n} {
        set v [expr {$x2 >= 0.0 ? 1.0 : -1.0}]
        lappend bits [expr {$v > 0.0 ? 1 : 0}]
        set u [expr {$amplitude*sin($step*$n)}]
        set x2 [expr {$x2 + 0.5*$x1 - 0.25*$v}]
        set x1 [expr {$x1 + 0.25*($u - $v)}]
    }
    return $bits
}

proc write_lines {path lines} {
    set chan [open $path w]
    puts -nonewline $chan [join $lines \n]\n
    close $chan
}

# command line, with stdout and stderr kept apart
proc run {args} {
    global tool scratch
    set out [file join $scratch stdout.txt]
    set err [file join $scratch stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] $tool {*}$args > $out 2> $err} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    set chan [open $out]
    set stdout [read $chan]
    close $chan
    set chan [open $err]
    set stderr [string trim [read $chan]]
    close $chan
    return [list $status $stdout $stderr]
}

proc parse_figures {text} {
    set result {}
    foreach line [split [string trim $text] \n] {
        if {[regexp {^(\w+) = (-?[0-9.]+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

proc must_fail {name expected args} {
    lassign [run {*}$args] status stdout stderr
    set problems {}
    if {$status == 0} {
        lappend problems "exit status 0"
    }
    if {[string trim $stdout] ne ""} {
        lappend problems "printed [string trim $stdout]"
    }
    if {![string match -nocase *$expected* $stderr]} {
        lappend problems "stderr \"$stderr\" does not say \"$expected\""
    }
    result $name $problems "exit $status, $stderr"
}

# Construction shared by the real-valued cases: a 1 kHz sine of amplitude
# 0.5 (-6.02 dBFS, 0.125 of power, not coherent with the record), DC of
# 0.02, the nine tones standing for noise at -86 dBc in all, and the shaped
# noise above the band. Each case adds its own tones, and the expected
# figures are the ratios of the powers put in.

set signal_power 0.125
set noise_power [expr {$signal_power*10.0**(-8.6)}]
set long 100000
set base [lrepeat $long 0.02]
set base [add_tone $base 1000.0 0.5 0.7]
lassign [band_noise $base $noise_power 11] base noise_tones
set largest_noise_tone [tcl::mathfunc::max {*}$noise_tones]
set shaped [shaped_noise $long 12]
set samples {}
foreach value $base extra $shaped {
    lappend samples [expr {$value + $extra}]
}
set base $samples

proc tone_amplitude {dbc} {
    return [expr {sqrt(2.0*$::signal_power*10.0**($dbc/10.0))}]
}

proc measure {samples} {
    global fs band
    return [sinefit::measure $samples -fs $fs -fin 1000 -band $band]
}

# known answer: second harmonic at -84 dBc and a tone at 2718.3 Hz at
# -90 dBc on the construction, measured on 65536 samples and on 100000
# (padded to 2^17)

set harmonic_power [expr {$signal_power*10.0**(-8.4)}]
set tone_power [expr {$signal_power*10.0**(-9.0)}]
set known [add_tone $base 2000.0 [tone_amplitude -84] 1.9]
set known [add_tone $known 2718.3 [tone_amplitude -90] 0.4]
set expected [dict create \
    sndr_db [db [expr {$signal_power/($harmonic_power + $tone_power + $noise_power)}]] \
    snr_db [db [expr {$signal_power/($tone_power + $noise_power)}]] \
    thd_db [db [expr {$harmonic_power/$signal_power}]] \
    sfdr_db [db [expr {$signal_power/$harmonic_power}]] \
    signal_dbfs [expr {20.0*log10(0.5)}]]

foreach {name count} {known_answer 65536 known_answer_100000 100000} {
    set result [measure [lrange $known 0 $count-1]]
    set problems {}
    foreach figure {sndr_db snr_db thd_db sfdr_db} {
        near problems $figure [dict get $result $figure] [dict get $expected $figure] 0.1
    }
    near problems signal_dbfs [dict get $result signal_dbfs] [dict get $expected signal_dbfs] 0.01
    near problems dc [dict get $result dc] 0.02 1e-4
    near problems spur_hz [dict get $result spur_hz] 2000.0 2.0
    result $name $problems "[figures $result] (expected [format %.3f [dict get $expected sndr_db]], [format %.3f [dict get $expected snr_db]], [format %.3f [dict get $expected thd_db]], [format %.3f [dict get $expected sfdr_db]], -6.021)"
}

# real-valued record through the command line
write_lines [file join $scratch known_real.txt] [lmap value [lrange $known 0 $length-1] {format %.12g $value}]
lassign [run -real -fs $fs -fin 1000 -band $band [file join $scratch known_real.txt]] status stdout stderr
set printed [parse_figures $stdout]
set problems {}
if {$status != 0} {
    lappend problems "exit status $status: $stderr"
}
foreach figure {sndr_db snr_db thd_db sfdr_db signal_dbfs} {
    if {![dict exists $printed $figure]} {
        lappend problems "no $figure printed"
        continue
    }
    near problems $figure [dict get $printed $figure] [dict get $expected $figure] 0.1
}
result known_answer_real_record $problems [string map {\n {, }} [string trim $stdout]]

# unequal spurs in both orders, at 1.6 and 3.7 kHz, 6 dB apart; the larger
# one sets SFDR at 82 dB either way

foreach {name first second where} {spurs_larger_first -82 -88 1600.0 spurs_larger_second -88 -82 3700.0} {
    set record [add_tone [lrange $base 0 $length-1] 1600.0 [tone_amplitude $first] 2.2]
    set record [add_tone $record 3700.0 [tone_amplitude $second] 0.3]
    set result [measure $record]
    set spurs [expr {$signal_power*(10.0**($first/10.0) + 10.0**($second/10.0))}]
    set problems {}
    near problems sfdr_db [dict get $result sfdr_db] 82.0 0.1
    near problems spur_hz [dict get $result spur_hz] $where 2.0
    near problems sndr_db [dict get $result sndr_db] [db [expr {$signal_power/($spurs + $noise_power)}]] 0.1
    result $name $problems "[figures $result], spur at [format %.1f [dict get $result spur_hz]] Hz"
}

# band edge: a -50 dBc tone 4.5 bins (137 Hz) above the edge must not count,
# one 4.3 bins (132 Hz) below it must (the main lobe of the window is 4
# bins); without it, the largest of the noise tones and a tone at 2718.3 Hz
# at -90 dBc sets SFDR

set edge_base [add_tone [lrange $base 0 $length-1] 2718.3 [tone_amplitude -90] 0.4]
foreach {name frequency counts} {edge_tone_outside 7950.0 0 edge_tone_inside 7680.0 1} {
    set result [measure [add_tone $edge_base $frequency [tone_amplitude -50] 1.1]]
    set extra [expr {$counts ? $signal_power*1e-5 : 0.0}]
    set problems {}
    near problems sndr_db [dict get $result sndr_db] [db [expr {$signal_power/($tone_power + $noise_power + $extra)}]] 0.1
    set largest [expr {$counts ? $signal_power*1e-5 : max($tone_power, $largest_noise_tone)}]
    near problems sfdr_db [dict get $result sfdr_db] [db [expr {$signal_power/$largest}]] 0.1
    result $name $problems "[figures $result], spur at [format %.1f [dict get $result spur_hz]] Hz"
}

# a tone exactly on the band edge counts half in SNDR, because the edge
# splits its bin; one 7.5 Hz above the edge peaks in the last bin of the
# band, and SFDR must still leave it out, though SNDR takes part of it

set result [measure [add_tone $edge_base 7812.5 [tone_amplitude -50] 0.6]]
set problems {}
near problems sndr_db [dict get $result sndr_db] [db [expr {$signal_power/($tone_power + $noise_power + 0.5e-5*$signal_power)}]] 0.1
result edge_tone_on_edge $problems [figures $result]

set result [measure [add_tone $edge_base 7820.0 [tone_amplitude -50] 0.6]]
set problems {}
near problems sfdr_db [dict get $result sfdr_db] [db [expr {$signal_power/max($tone_power, $largest_noise_tone)}]] 0.1
result edge_tone_above_edge $problems "[figures $result], spur at [format %.1f [dict get $result spur_hz]] Hz"

# bit records from the ideal loop: 500 start-up clocks of ones, which -skip
# drops, then 2^17 clocks of a -6 dBFS sine of 65 cycles (991.8 Hz). The
# loop gives 85.0 dB SQNR in theory, and records of this length scatter by
# about 0.4 dB (one sigma) with the seed, so 84 to 86 dB is accepted.

set cycles_frequency [expr {65*$fs/131072}]
set bits [concat [lrepeat 500 1] [modulator 131072 $cycles_frequency 0.5 21]]
set record [file join $scratch modulator.txt]
set spectrum [file join $scratch modulator_spectrum.txt]
write_lines $record $bits
lassign [run -fs $fs -fin $cycles_frequency -band $band -skip 500 -spectrum $spectrum $record] status stdout stderr
set printed [parse_figures $stdout]
set problems {}
if {$status != 0} {
    lappend problems "exit status $status: $stderr"
}
foreach figure {sndr_db sfdr_db snr_db thd_db signal_dbfs} {
    if {![dict exists $printed $figure]} {
        lappend problems "no $figure printed"
    }
}
if {![llength $problems]} {
    within problems sndr_db [dict get $printed sndr_db] 84.0 86.0
    near problems signal_dbfs [dict get $printed signal_dbfs] -6.021 0.02
}
result modulator_bits $problems [string map {\n {, }} [string trim $stdout]]

# spectrum: one line a point up to fs/2, and the sine of 65 cycles on bin 65
set problems {}
set chan [open $spectrum]
set lines [split [string trim [read $chan]] \n]
close $chan
if {[llength $lines] != 65538} {
    lappend problems "[llength $lines] lines, expected 65538"
} else {
    lassign [lindex $lines 66] frequency level
    near problems "bin 65 at" $frequency $cycles_frequency 0.01
    near problems "bin 65 level" $level -6.021 0.02
}
result modulator_spectrum $problems "[llength $lines] lines, [lindex $lines 66]"

# polarity and record start: the loop delays the sine by two clocks, so the
# fitted phase is -90 degrees less two clocks of the sine. Swapped bits read
# 180 degrees off, and a record that starts 500 clocks early 89 degrees off.
set result [sinefit::measure_bits $bits -fs $fs -fin $cycles_frequency -band $band -skip 500]
set phase [expr {-90.0 - 2.0*360.0*$cycles_frequency/$fs}]
set problems {}
near problems phase_deg [dict get $result phase_deg] $phase 2.0
near problems sndr_db [dict get $result sndr_db] [dict get $printed sndr_db] 0.001
result modulator_phase $problems [format "phase %.2f deg, expected %.2f" [dict get $result phase_deg] $phase]

# records that must fail without a figure

must_fail missing_record "no record" -fs $fs -fin 1000 -band $band [file join $scratch no_such_record.txt]
must_fail empty_record "empty" -fs $fs -fin 1000 -band $band [file join $cases empty.txt]
must_fail garbled_digit "line 7" -fs $fs -fin 1000 -band $band [file join $cases garbled_digit.txt]
must_fail garbled_letter "line 12" -fs $fs -fin 1000 -band $band [file join $cases garbled_letter.txt]

set garbled [lrange $bits 500 end]
lset garbled 99999 x
write_lines [file join $scratch garbled_late.txt] $garbled
must_fail garbled_late "line 100000" -fs $fs -fin $cycles_frequency -band $band [file join $scratch garbled_late.txt]

write_lines [file join $scratch short.txt] [lrange $bits 500 8691]
must_fail short_record "too short" -fs $fs -fin 1000 -band $band [file join $scratch short.txt]

write_lines [file join $scratch idle.txt] [modulator $length 1000.0 0.0 22]
must_fail idle_record "no signal" -fs $fs -fin 1000 -band $band [file join $scratch idle.txt]

summary sinefit
