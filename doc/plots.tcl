#!/usr/bin/env tclsh
# usage: tclsh doc/plots.tcl RUN, where RUN is the output folder of a signoff run of
# signoff/alamid.toml (build/signoff/alamid); writes the datasheet's plots into doc/

set root [file normalize [file join [file dirname [info script]] ..]]
if {[llength $argv] != 1} {
    puts stderr "usage: tclsh doc/plots.tcl RUN"
    exit 1
}
set run [file normalize [lindex $argv 0]]
set spec [file join $run spec]
set work [file join $root build plots]
file mkdir $work
set corners {tt slow_cold fast_hot}

proc need {path} {
    if {![file exists $path]} {
        puts stderr "plots: missing $path"
        exit 1
    }
    return $path
}

proc gnuplot {name script} {
    global root work
    set path [file join $work $name.gp]
    set out [open $path w]
    puts $out "set terminal pngcairo size 720,440 font 'Sans,10'"
    puts $out "set output '[file join $root doc $name.png]'"
    puts $out "set grid"
    puts $out "set termoption noenhanced"
    puts $out $script
    close $out
    exec gnuplot $path 2>@1
}

proc figure {corner row} {
    global spec
    set file [open [need [file join $spec values.csv]]]
    set value {}
    foreach line [split [read $file] \n] {
        lassign [split $line ,] name where number
        if {$name eq $row && $where eq $corner} {
            set value $number
        }
    }
    close $file
    if {![string is double -strict $value]} {
        puts stderr "plots: no $row at $corner in the run"
        exit 1
    }
    return $value
}

# worst corner of the model's SNDR
set worst {}
foreach corner $corners {
    set sndr [figure $corner sndr]
    if {$worst eq {} || $sndr < $lowest} {
        set worst $corner
        set lowest $sndr
    }
}

# output spectrum at -6 dBFS
set spectrum [need [file join $spec modulator $worst spectrum.txt]]
gnuplot spectrum "
set title 'Model output spectrum, -6 dBFS at 991.8 Hz, $worst (SNDR [format %.1f $lowest] dB, noise from .noise)'
set logscale x
set xrange \[100:1e6\]
set yrange \[-180:0\]
set xlabel 'frequency (Hz)'
set ylabel 'dBFS per bin'
set arrow from 7812.5, graph 0 to 7812.5, graph 1 nohead dt 2
plot '$spectrum' using 1:2 with lines lw 1 title 'bitstream'
"

# SNDR against input level, model at the worst corner
set params [need [file join $spec modulator $worst params.txt]]
set binary [file join $work model.vvp]
set record 131072
set skip 1024
set frequency [expr {65 * 2e6 / $record}]
exec iverilog -g2012 -o $binary [file join $root model alamid.sv] [file join $root model testbench.sv]
source [file join $root model sinefit.tcl]
set levels [file join $work levels.txt]
set out [open $levels w]
foreach dbfs {-60 -40 -30 -20 -12 -9 -6 -3 -1} {
    set amplitude [expr {0.8 * pow(10, $dbfs / 20.0)}]
    set path [file join $work level.txt]
    exec vvp -n $binary +params=$params +seed=1 +clocks=[expr {$record + $skip}] \
        +amplitude=$amplitude +frequency=$frequency +record=$path
    set file [open $path]
    set bits [split [string trim [read $file]] \n]
    close $file
    if {[catch {sinefit::measure_bits $bits -fs 2e6 -fin $frequency -band 7812.5 -skip $skip} result]} {
        puts stderr "plots: no fit at $dbfs dBFS: $result"
        continue
    }
    puts $out "$dbfs [dict get $result sndr_db]"
}
close $out
gnuplot sndr_level "
set title 'Model SNDR against input level, 991.8 Hz, OSR 128, $worst (noise from .noise)'
set xlabel 'input (dBFS)'
set ylabel 'SNDR (dB)'
set xrange \[-70:0\]
set yrange \[0:90\]
set key top left
plot '$levels' using 1:2 with linespoints pt 7 title 'model', 80 dt 2 lc black title '80 dB'
"

# loop gain and phase of the first op-amp, extracted
set plots {}
foreach corner $corners colour {#1f77b4 #2ca02c #d62728} {
    set data [need [file join $spec ota1_loop $corner loop.dat]]
    lappend plots "'$data' using 1:2 with lines lc rgb '$colour' title '$corner gain'"
    lappend plots "'$data' using 1:3 axes x1y2 with lines dt 2 lc rgb '$colour' title '$corner phase'"
}
gnuplot loop_gain "
set title 'First op-amp differential loop gain with the integrator load, extracted'
set logscale x
set xrange \[1e3:1e9\]
set xlabel 'frequency (Hz)'
set ylabel 'loop gain (dB)'
set y2label 'phase (deg)'
set y2tics
set ytics nomirror
set yrange \[-40:80\]
set y2range \[-200:40\]
set key bottom left
plot [join $plots ,]
"

# first op-amp offset against trim code, transistors
set plots {}
foreach corner $corners {
    set params [need [file join $spec calibration $corner params.txt]]
    set table [file join $work offset_$corner.txt]
    set in [open $params]
    set out [open $table w]
    foreach line [split [read $in] \n] {
        if {[lindex $line 0] eq "offset"} {
            puts $out "[lindex $line 1] [expr {1e3 * [lindex $line 2]}]"
        }
    }
    close $in
    close $out
    lappend plots "'$table' using 1:2 with linespoints pt 7 ps 0.5 title '$corner'"
}
gnuplot trim_offset "
set title 'First op-amp input offset against trim code, both loops closed, extracted layout'
set xlabel 'trim code'
set ylabel 'offset (mV)'
set xrange \[0:63\]
set key top left
plot [join $plots ,]
"

# tracking Rz against a fixed rppd, from the crossings record
set file [open [need [file join $root doc crossings.rst]]]
set text [read $file]
close $file
set table [file join $work rz.txt]
set out [open $table w]
foreach corner {tt slow_cold fast_hot slow_hot fast_cold fast_hot_low slow_bcs fast_wcs} {
    set line [list $corner]
    foreach bench {ota1_loop ota1_loop_fixed_rz} {
        set block {}
        set margin {}
        set ratio {}
        regexp "\\* - $bench\\s+- $corner\\s+- (.*?)\n   \\* -" $text -> block
        regexp {phase_margin (?:met|missed): ([0-9.]+)} $block -> margin
        regexp {nulling_ratio (?:met|missed): ([0-9.]+)} $block -> ratio
        if {$margin eq {} || $ratio eq {}} {
            puts stderr "plots: no $bench figures at $corner in the crossings record"
            exit 1
        }
        lappend line $ratio $margin
    }
    puts $out $line
}
close $out
gnuplot rz_tracking "
set multiplot layout 1,2 title 'First op-amp, tracking triode Rz against a fixed rppd (schematic, crossings run)'
set style data histograms
set style fill solid 0.6 border -1
set xtics rotate by -45
set key top left
set ylabel 'Ron gm of the driver'
set yrange \[1.5:2.6\]
plot '$table' using 2:xtic(1) title 'triode NMOS', '' using 4 title 'fixed rppd', 1.8 with lines dt 2 lc black notitle, 2.2 with lines dt 2 lc black notitle
set ylabel 'phase margin (deg)'
set yrange \[0:100\]
plot '$table' using 3:xtic(1) title 'triode NMOS', '' using 5 title 'fixed rppd', 55 with lines dt 2 lc black notitle
unset multiplot
"

# the op-amp sheet as xschem draws it; ImageMagick cannot read xschem's SVG, librsvg can
set svg [file join $work ota.svg]
exec xschem -q -x --rcfile $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc \
    --tcl {set undo_type memory; set dark_colorscheme 0} \
    --command "xschem line_width 1.2; xschem print svg $svg 2400 620 -120 -100 3440 820; exit" \
    [file join $root cells ota.sch] 2>@1
exec rsvg-convert -w 2400 -b white $svg -o [file join $root doc ota_schematic.png]
