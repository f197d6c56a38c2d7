package require Tcl 8.6
package require math::fourier
package require math::linearalgebra

package provide sinefit 1.0

namespace eval ::sinefit {
    variable pi 3.14159265358979323846

    # Four-term Nuttall window, whose sidelobes start at -93 dB and fall
    # 18 dB an octave. The shaped noise above the band is some 60 dB
    # stronger than the noise in it, and a rectangular window leaks it in.
    variable window {0.355768 0.487396 0.144232 0.012604}
    variable lobe 4.0

    # bins from DC, from the band edge and between fitted tones
    variable clearance 8.0

    # detection of the fundamental
    variable detection_db 30.0
    variable floor_dbfs -120.0

    variable harmonics {2 3 4 5}
    variable usage "usage: sinefit.tcl -fs HZ -fin HZ -band HZ ?-skip N? ?-spectrum FILE? ?-real? RECORD"
}

# records

proc ::sinefit::read_lines {path} {
    if {![file exists $path]} {
        return -code error "no record at $path"
    }
    if {[catch {open $path r} chan]} {
        return -code error "cannot read $path: $chan"
    }
    set text [read $chan]
    close $chan
    set lines [split $text \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    if {[llength $lines] == 0} {
        return -code error "record $path is empty"
    }
    return $lines
}

proc ::sinefit::read_bits {path} {
    set bits {}
    set number 0
    foreach line [read_lines $path] {
        incr number
        set bit [string trimright $line \r]
        if {$bit ne "0" && $bit ne "1"} {
            return -code error "line $number of $path is \"$line\", not 0 or 1"
        }
        lappend bits $bit
    }
    return $bits
}

proc ::sinefit::read_reals {path} {
    set samples {}
    set number 0
    foreach line [read_lines $path] {
        incr number
        set value [string trim $line]
        if {![finite $value]} {
            return -code error "line $number of $path is \"$line\", not a number"
        }
        lappend samples [expr {double($value)}]
    }
    return $samples
}

proc ::sinefit::finite {value} {
    if {![string is double -strict $value] || [catch {expr {double($value)}} number]} {
        return 0
    }
    return [expr {abs($number) < Inf}]
}

proc ::sinefit::levels {bits} {
    set samples {}
    set number 0
    foreach bit $bits {
        incr number
        switch -exact -- $bit {
            0 {lappend samples -1.0}
            1 {lappend samples 1.0}
            default {
                return -code error "bit $number is \"$bit\", not 0 or 1"
            }
        }
    }
    return $samples
}

# window transform

# The transform of the window at any frequency (nu, in bins of the n-point
# record) is built from Dirichlet kernels, so that a tone between bins is
# modelled with its leakage and is subtracted exactly.
proc ::sinefit::kernel {nu n} {
    variable pi
    if {$nu == 0.0} {
        return [list [expr {double($n)}] 0.0]
    }
    set magnitude [expr {sin($pi*$nu) / sin($pi*$nu/$n)}]
    set phase [expr {-$pi*$nu*($n - 1)/$n}]
    return [list [expr {$magnitude*cos($phase)}] [expr {$magnitude*sin($phase)}]]
}

proc ::sinefit::window_transform {nu n} {
    variable window
    set re 0.0
    set im 0.0
    set m 0
    foreach coefficient $window {
        set c [expr {($m % 2 ? -0.5 : 0.5)*$coefficient}]
        foreach shift [expr {$m == 0 ? {0} : [list -$m $m]}] {
            lassign [kernel [expr {$nu + $shift}] $n] kr ki
            if {$m == 0} {
                set kr [expr {2.0*$kr}]
                set ki [expr {2.0*$ki}]
            }
            set re [expr {$re + $c*$kr}]
            set im [expr {$im + $c*$ki}]
        }
        incr m
    }
    return [list $re $im]
}

# spectra of cos and sin at f, as re im pairs
proc ::sinefit::tone_columns {f bins n} {
    set cosine {}
    set sine {}
    foreach nu $bins {
        lassign [window_transform [expr {$nu - $f}] $n] ar ai
        lassign [window_transform [expr {$nu + $f}] $n] br bi
        lappend cosine [expr {0.5*($ar + $br)}] [expr {0.5*($ai + $bi)}]
        lappend sine [expr {0.5*($ai - $bi)}] [expr {-0.5*($ar - $br)}]
    }
    return [list $cosine $sine]
}

proc ::sinefit::dc_column {bins n} {
    set column {}
    foreach nu $bins {
        lappend column {*}[window_transform $nu $n]
    }
    return $column
}

# least squares

proc ::sinefit::fit {columns spectrum weights} {
    set matrix {}
    set target {}
    set row 0
    foreach weight $weights {
        set scale [expr {sqrt($weight)}]
        foreach part {0 1} {
            set index [expr {2*$row + $part}]
            set line {}
            foreach column $columns {
                lappend line [expr {$scale*[lindex $column $index]}]
            }
            lappend matrix $line
            lappend target [expr {$scale*[lindex $spectrum $index]}]
        }
        incr row
    }
    return [math::linearalgebra::leastSquaresSVD $matrix $target]
}

proc ::sinefit::subtract {spectrum columns coefficients} {
    foreach column $columns coefficient $coefficients {
        set updated {}
        foreach value $spectrum model $column {
            lappend updated [expr {$value - $coefficient*$model}]
        }
        set spectrum $updated
    }
    return $spectrum
}

proc ::sinefit::band_power {residual weights norm} {
    set sum 0.0
    foreach {re im} $residual weight $weights {
        if {$weight eq ""} break
        set sum [expr {$sum + $weight*($re*$re + $im*$im)}]
    }
    return [expr {$sum/$norm}]
}

proc ::sinefit::decibel {ratio} {
    if {$ratio <= 0.0} {
        return -300.0
    }
    return [expr {10.0*log10($ratio)}]
}

# spurs

# Single tone fitted to the residual around a peak, its frequency searched
# within one point either side. Points below DC are the conjugates of
# those above it.
proc ::sinefit::spur {residual peak points n span} {
    set ratio [expr {double($n)/$points}]
    set bins {}
    set values {}
    for {set k [expr {$peak - $span}]} {$k <= $peak + $span} {incr k} {
        set index [expr {abs($k)}]
        set re [lindex $residual [expr {2*$index}]]
        set im [lindex $residual [expr {2*$index + 1}]]
        if {$k < 0} {
            set im [expr {-$im}]
        }
        lappend bins [expr {$k*$ratio}]
        lappend values $re $im
    }

    # golden-section search
    set golden [expr {(sqrt(5.0) - 1.0)/2.0}]
    set low [expr {($peak - 1)*$ratio}]
    set high [expr {($peak + 1)*$ratio}]
    set a [expr {$high - $golden*($high - $low)}]
    set b [expr {$low + $golden*($high - $low)}]
    set fa [spur_power $a $bins $values $n]
    set fb [spur_power $b $bins $values $n]
    while {$high - $low > 1e-5} {
        if {$fa > $fb} {
            set high $b
            set b $a
            set fb $fa
            set a [expr {$high - $golden*($high - $low)}]
            set fa [spur_power $a $bins $values $n]
        } else {
            set low $a
            set a $b
            set fa $fb
            set b [expr {$low + $golden*($high - $low)}]
            set fb [spur_power $b $bins $values $n]
        }
    }
    set f [expr {0.5*($low + $high)}]
    return [list $f [spur_power $f $bins $values $n]]
}

# power of the best tone at f, by normal equations
proc ::sinefit::spur_power {f bins values n} {
    lassign [tone_columns $f $bins $n] cosine sine
    set cc 0.0
    set cs 0.0
    set ss 0.0
    set cy 0.0
    set sy 0.0
    foreach {cr ci} $cosine {sr si} $sine {yr yi} $values {
        set cc [expr {$cc + $cr*$cr + $ci*$ci}]
        set cs [expr {$cs + $cr*$sr + $ci*$si}]
        set ss [expr {$ss + $sr*$sr + $si*$si}]
        set cy [expr {$cy + $cr*$yr + $ci*$yi}]
        set sy [expr {$sy + $sr*$yr + $si*$yi}]
    }
    set det [expr {$cc*$ss - $cs*$cs}]
    if {$det <= 0.0} {
        return 0.0
    }
    set p [expr {($ss*$cy - $cs*$sy)/$det}]
    set q [expr {($cc*$sy - $cs*$cy)/$det}]
    return [expr {0.5*($p*$p + $q*$q)}]
}

# measurement

proc ::sinefit::options {arguments} {
    if {[llength $arguments] % 2} {
        return -code error "option [lindex $arguments end] has no value"
    }
    set settings [dict create -skip 0 -spectrum ""]
    foreach {name value} $arguments {
        if {$name ni {-fs -fin -band -skip -spectrum}} {
            return -code error "unknown option $name"
        }
        dict set settings $name $value
    }
    foreach name {-fs -fin -band} {
        if {![dict exists $settings $name]} {
            return -code error "$name is required"
        }
        set value [dict get $settings $name]
        if {![string is double -strict $value] || $value <= 0.0} {
            return -code error "$name must be a positive number, not \"$value\""
        }
    }
    set skip [dict get $settings -skip]
    if {![string is integer -strict $skip] || $skip < 0} {
        return -code error "-skip must be a count of samples, not \"$skip\""
    }
    dict with settings {}
    if {${-band} > ${-fs}/2.0} {
        return -code error "band ${-band} Hz lies above half of fs ${-fs} Hz"
    }
    if {${-fin} >= ${-band}} {
        return -code error "fin ${-fin} Hz lies outside the band of ${-band} Hz"
    }
    return $settings
}

proc ::sinefit::folded {frequency fs} {
    set frequency [expr {fmod($frequency, $fs)}]
    if {$frequency > $fs/2.0} {
        set frequency [expr {$fs - $frequency}]
    }
    return $frequency
}

proc ::sinefit::measure_bits {bits args} {
    if {[llength $bits] == 0} {
        return -code error "record is empty"
    }
    return [measure [levels $bits] {*}$args]
}

# samples in full-scale units (+-1)
proc ::sinefit::measure {samples args} {
    variable window
    variable lobe
    variable clearance
    variable detection_db
    variable floor_dbfs
    variable harmonics
    variable pi

    set settings [options $args]
    set fs [dict get $settings -fs]
    set fin [dict get $settings -fin]
    set band [dict get $settings -band]
    set skip [dict get $settings -skip]

    if {[llength $samples] == 0} {
        return -code error "record is empty"
    }
    if {$skip >= [llength $samples]} {
        return -code error "record of [llength $samples] samples leaves nothing after skipping $skip"
    }
    set samples [lrange $samples $skip end]
    set n [llength $samples]

    # resolution
    set fundamental [expr {$fin*$n/$fs}]
    set edge [expr {$band*$n/$fs}]
    if {$fundamental < $clearance || $edge - $fundamental < $clearance} {
        return -code error [format "record of %d samples is too short for the band: fin lies %.1f bins from DC and %.1f from the band edge, at least %.0f are needed" \
            $n $fundamental [expr {$edge - $fundamental}] $clearance]
    }

    # windowed transform, padded to a power of two
    set points 1
    while {$points < $n} {
        set points [expr {2*$points}]
    }
    set weighted {}
    set energy 0.0
    set gain 0.0
    set index 0
    foreach value $samples {
        set w 0.0
        set m 0
        foreach coefficient $window {
            set w [expr {$w + ($m % 2 ? -$coefficient : $coefficient)*cos(2.0*$pi*$m*$index/$n)}]
            incr m
        }
        if {![finite $value]} {
            return -code error "sample [expr {$skip + $index + 1}] is \"$value\", not a number"
        }
        lappend weighted [expr {$w*$value}]
        set energy [expr {$energy + $w*$w}]
        set gain [expr {$gain + $w}]
        incr index
    }
    for {} {$index < $points} {incr index} {
        lappend weighted 0.0
    }
    set transform [math::fourier::dft $weighted]
    unset weighted

    # Band rows. A point counts by the part of its width below the band
    # edge, and twice above DC for the negative frequencies.
    set step [expr {double($fs)/$points}]
    set last [expr {$band/$step}]
    set top [expr {int(floor($last + 0.5))}]
    set half [expr {int(ceil(($lobe + 1.0)*$points/$n))}]
    set reach [expr {$top + $half + 1}]
    set bins {}
    set spectrum {}
    set weights {}
    for {set k 0} {$k <= $reach} {incr k} {
        lappend bins [expr {$k*double($n)/$points}]
        lappend spectrum {*}[lindex $transform $k]
        set part [expr {min(1.0, max(0.0, $last - ($k - 0.5)))}]
        if {$k <= $top} {
            lappend weights [expr {$k == 0 ? 1.0 : 2.0*$part}]
        }
    }
    set norm [expr {$points*$energy}]
    set rows [expr {$top + 1}]
    set band_bins [lrange $bins 0 $top]
    set band_spectrum [lrange $spectrum 0 [expr {2*$rows - 1}]]

    # fundamental and DC
    set columns [tone_columns $fundamental $bins $n]
    lappend columns [dc_column $bins $n]
    set band_columns {}
    foreach column $columns {
        lappend band_columns [lrange $column 0 [expr {2*$rows - 1}]]
    }
    set coefficients [fit $band_columns $band_spectrum $weights]
    lassign $coefficients p q dc
    set residual [subtract $spectrum $columns $coefficients]
    set amplitude [expr {hypot($p, $q)}]
    set signal [expr {0.5*$amplitude*$amplitude}]
    set distortion [band_power $residual $weights $norm]

    # detection against the residual within 16 bins of fin
    # (the fit takes up the noise of about 4 bins)
    set near 0.0
    set count 0
    for {set k 0} {$k <= $top} {incr k} {
        if {abs([lindex $bins $k] - $fundamental) <= 16.0} {
            lassign [lrange $residual [expr {2*$k}] [expr {2*$k + 1}]] re im
            set near [expr {$near + 2.0*($re*$re + $im*$im)}]
            incr count
        }
    }
    set near [expr {$near/$norm/$count*4.0*$points/$n}]
    set signal_dbfs [decibel [expr {$amplitude*$amplitude}]]
    if {$signal_dbfs < $floor_dbfs || [decibel $signal] - [decibel $near] < $detection_db} {
        return -code error [format "no signal at %g Hz: fitted tone at %.1f dBFS, %.1f dB above the residual near it" \
            $fin $signal_dbfs [expr {[decibel $signal] - [decibel $near]}]]
    }

    # harmonics in the band, fitted with the fundamental
    set placed [list 0.0 $fundamental]
    set fitted {}
    set joint $band_columns
    foreach order $harmonics {
        set frequency [folded [expr {$order*$fin}] $fs]
        set position [expr {$frequency*$n/$fs}]
        if {$frequency > $band} continue
        set clear 1
        foreach other $placed {
            if {abs($position - $other) < $clearance} {
                set clear 0
            }
        }
        if {!$clear} continue
        lappend placed $position
        lappend fitted $order $frequency
        lappend joint {*}[tone_columns $position $band_bins $n]
    }
    set joint_coefficients [fit $joint $band_spectrum $weights]
    set joint_residual [subtract $band_spectrum $joint $joint_coefficients]
    set noise [band_power $joint_residual $weights $norm]
    lassign $joint_coefficients jp jq
    set joint_signal [expr {0.5*($jp*$jp + $jq*$jq)}]
    set distortion_sum 0.0
    set harmonic_list {}
    foreach {order frequency} $fitted {hp hq} [lrange $joint_coefficients 3 end] {
        set power [expr {0.5*($hp*$hp + $hq*$hq)}]
        set distortion_sum [expr {$distortion_sum + $power}]
        lappend harmonic_list [dict create order $order frequency_hz $frequency \
            dbc [decibel [expr {$power/$joint_signal}]]]
    }

    # Largest spur. The peaks of the residual are fitted as tones from the
    # highest down, until the scalloping of the window (under 1 dB) could
    # no longer lift a peak above the largest found. A tone that the fit
    # places above the band edge does not count.
    set peaks {}
    for {set k 0} {$k <= $top + 1} {incr k} {
        lassign [lrange $residual [expr {2*$k}] [expr {2*$k + 1}]] re im
        lappend level [expr {$re*$re + $im*$im}]
    }
    for {set k 1} {$k <= $top && [lindex $bins $k] <= $edge} {incr k} {
        set here [lindex $level $k]
        if {$here >= [lindex $level $k-1] && $here >= [lindex $level $k+1]} {
            lappend peaks [list $k $here]
        }
    }
    set span [expr {int(ceil($lobe*$points/$n)) + 1}]
    set spur_power 0.0
    set spur_hz 0.0
    foreach peak [lsort -real -decreasing -index 1 $peaks] {
        lassign $peak k here
        if {2.0*$here*10.0**0.1/($gain*$gain) < $spur_power} break
        lassign [spur $residual $k $points $n $span] position power
        set frequency [expr {$position*$fs/$n}]
        if {$frequency > $band || $frequency <= 0.0} continue
        if {$power > $spur_power} {
            set spur_power $power
            set spur_hz $frequency
        }
    }

    set result [dict create \
        sndr_db [expr {[decibel $signal] - [decibel $distortion]}] \
        sfdr_db [expr {[decibel $signal] - [decibel $spur_power]}] \
        snr_db [expr {[decibel $joint_signal] - [decibel $noise]}] \
        thd_db [expr {[decibel $distortion_sum] - [decibel $joint_signal]}] \
        signal_dbfs $signal_dbfs \
        amplitude $amplitude \
        phase_deg [expr {atan2(-$q, $p)*180.0/$pi}] \
        dc $dc \
        spur_hz $spur_hz \
        harmonics $harmonic_list \
        samples $n \
        points $points \
        band_bins $last]
    foreach name {sndr_db sfdr_db snr_db thd_db signal_dbfs} {
        if {![finite [dict get $result $name]]} {
            return -code error "$name came out as [dict get $result $name]"
        }
    }

    set path [dict get $settings -spectrum]
    if {$path ne ""} {
        write_spectrum $path $transform $step $gain
    }
    return $result
}

# frequency and level of a tone centred on each point, in dBFS
proc ::sinefit::write_spectrum {path transform step gain} {
    set chan [open $path w]
    puts $chan "# frequency_hz dbfs"
    set count [expr {[llength $transform]/2}]
    for {set k 0} {$k <= $count} {incr k} {
        lassign [lindex $transform $k] re im
        set scale [expr {$k == 0 ? 1.0 : 2.0}]
        set level [expr {$scale*hypot($re, $im)/$gain}]
        puts $chan [format "%.4f %.3f" [expr {$k*$step}] \
            [expr {$level > 0.0 ? 20.0*log10($level) : -300.0}]]
    }
    close $chan
}

# command line

proc ::sinefit::main {arguments} {
    variable usage
    set format bits
    set options {}
    set record ""
    while {[llength $arguments]} {
        set arguments [lassign $arguments name]
        switch -exact -- $name {
            -real {set format real}
            -fs - -fin - -band - -skip - -spectrum {
                if {![llength $arguments]} {
                    puts stderr "sinefit: option $name has no value"
                    return 2
                }
                set arguments [lassign $arguments value]
                lappend options $name $value
            }
            default {
                if {$record ne "" || [string match -* $name]} {
                    puts stderr "sinefit: unexpected argument $name"
                    puts stderr $usage
                    return 2
                }
                set record $name
            }
        }
    }
    if {$record eq ""} {
        puts stderr $usage
        return 2
    }
    if {[catch {
        options $options
        if {$format eq "bits"} {
            set result [measure [levels [read_bits $record]] {*}$options]
        } else {
            set result [measure [read_reals $record] {*}$options]
        }
    } message]} {
        puts stderr "sinefit: $message"
        return 1
    }
    foreach name {sndr_db sfdr_db snr_db thd_db signal_dbfs} {
        puts [format "%s = %.3f" $name [dict get $result $name]]
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::sinefit::main $::argv]
}
