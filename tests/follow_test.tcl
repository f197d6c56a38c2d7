package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set scratch [file normalize [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build follow_test]}]]
file delete -force $scratch
file mkdir $scratch
source [file join $root model measure.tcl]
source [file join $here report.tcl]

proc write {name text} {
    global scratch
    set path [file join $scratch $name]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
    return $path
}

proc slurp {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc refused {script} {
    if {[catch {uplevel 1 $script} message options] && [dict get $options -errorcode] eq "MEASURE"} {
        return $message
    }
    return ""
}

# ideal model, no parameter file
set binary [file join $scratch model.vvp]
exec iverilog -g2012 -o $binary [file join $root model alamid.sv] [file join $root model testbench.sv]

proc model {args} {
    global binary
    return [exec vvp -n $binary +level=0.2 +clocks=256 {*}$args 2>@1]
}

# free run: its strobes, and its bits as a record to follow from the strobe in reset on;
# the ideal loop decides 1 on the zero x2 of reset
set free [file join $scratch free.txt]
set bits [file join $scratch bits.txt]
model +strobes=$free +record=$bits
set states [measure::strobe_states $free 0]
set decisions [split [string trim [slurp $bits]] \n]
set lines [list "-1 4.75e-06 0 0 1"]
set index 0
foreach state $states decision $decisions {
    set time [expr {5.25e-6 + 500e-9 * $index}]
    lappend lines "$index $time [lindex $state 0] [lindex $state 1] $decision"
    incr index
}
set record [write record.txt "[join $lines \n]\n"]

# known answer: the ideal model following its own record repeats it, to the 7 digits written
set followed [file join $scratch followed.txt]
model +follow=$record +strobes=$followed
set problems {}
set again [measure::strobe_states $followed 0]
set rms1 [measure::rms_difference $again $states 0]
set rms2 [measure::rms_difference $again $states 1]
if {$rms1 > 1e-6 || $rms2 > 1e-6} {
    lappend problems "own record read back at $rms1 and $rms2 V"
}
set first [lindex $states 0]
if {abs([lindex $first 0] + 0.1) > 1e-6 || abs([lindex $first 1] + 0.2) > 1e-6} {
    lappend problems "first strobe $first, expected -0.1 -0.2 after a 1 in reset"
}
result own_record $problems "x1 [format %.2e $rms1], x2 [format %.2e $rms2] V"

# each clock starts from the record: x1 of strobe 9 raised by 10 mV reaches strobe 10 alone,
# and x2 of strobe 10 by Cs2/Ci2 of it (3/4 in the ideal model)
set moved $lines
set row [lindex $moved 10]
lset row 2 [expr {[lindex $row 2] + 0.01}]
set moved [lreplace $moved 10 10 [join $row]]
model +follow=[write moved.txt "[join $moved \n]\n"] +strobes=$followed
set again [measure::strobe_states $followed 0]
set problems {}
foreach index {9 10 11} expected {{0 0} {0.01 0.0075} {0 0}} {
    foreach column {0 1} {
        set difference [expr {[lindex $again $index $column] - [lindex $states $index $column]}]
        if {abs($difference - [lindex $expected $column]) > 1e-6} {
            lappend problems "strobe $index column $column moved by $difference"
        }
    }
}
result state_taken $problems "10 mV on x1 at strobe 9 gives 10 and 7.5 mV at strobe 10 only"

# a decision taken from the record: the bit of strobe 20 flipped moves x1 at strobe 21 by the
# whole reference step, 2 Cs1/Ci1 of 0.8 V
set flipped $lines
set row [lindex $flipped 21]
lset row 4 [expr {1 - [lindex $row 4]}]
set flipped [lreplace $flipped 21 21 [join $row]]
model +follow=[write flipped.txt "[join $flipped \n]\n"] +strobes=$followed
set again [measure::strobe_states $followed 0]
set difference [expr {abs([lindex $again 21 0] - [lindex $states 21 0])}]
set problems {}
if {abs($difference - 0.8 * 2 / 6.0) > 1e-6} {
    lappend problems "x1 at strobe 21 moved by $difference V"
}
result decision_taken $problems "x1 moves by [format %.4f $difference] V"

# one clock out of line reads as far off as the swing
set shifted [lrange $states 1 end]
lappend shifted [lindex $states end]
set rms [measure::rms_difference $shifted $states 0]
result shifted [expr {$rms > 0.05 ? {} : [list "one clock out reads $rms V"]}] "x1 [format %.3f $rms] V RMS"

# known RMS, unequal in both orders
set problems {}
set ones [lrepeat 4 {0.0 0.0}]
set steps {{0.0 3.0} {0.0 -3.0} {0.0 3.0} {0.0 -3.0}}
if {abs([measure::rms_difference $steps $ones 1] - 3.0) > 1e-12} {
    lappend problems "RMS of +-3 is [measure::rms_difference $steps $ones 1]"
}
if {abs([measure::rms_difference $ones $steps 1] - 3.0) > 1e-12} {
    lappend problems "RMS of -+3 is [measure::rms_difference $ones $steps 1]"
}
if {[measure::rms_difference $steps $ones 0] != 0} {
    lappend problems "column 0 read as [measure::rms_difference $steps $ones 0]"
}
if {[refused {measure::rms_difference $steps [lrange $ones 1 end] 1}] eq ""} {
    lappend problems "unequal lengths accepted"
}
result rms $problems "3.0 both ways, lengths checked"

# missing, short, garbled and out-of-order files must fail, in the script and the testbench
set problems {}
set cases [dict create \
    missing [file join $scratch none.txt] \
    short [write short.txt "[join [lrange $lines 0 200] \n]\n"] \
    garbled [write garbled.txt "[join [lreplace $lines 5 5 {4 2.75e-06 0.1 zero 1}] \n]\n"] \
    order [write order.txt "[join [lreplace $lines 5 6 [lindex $lines 6] [lindex $lines 5]] \n]\n"] \
    bit [write bit.txt "[join [lreplace $lines 5 5 {4 2.75e-06 0.1 0.2 x}] \n]\n"]]
dict for {name path} $cases {
    if {[refused {measure::strobe_states $path -1}] eq ""} {
        lappend problems "$name file read"
    }
    if {![catch {model +follow=$path +strobes=$followed}]} {
        lappend problems "$name file followed"
    }
}
result refusals $problems "missing, short, garbled, out of order, bit not 0 or 1"

summary "model following a record"
