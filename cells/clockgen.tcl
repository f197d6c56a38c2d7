source [file join [file dirname [info script]] schematic.tcl]

# names follow the placement order, so moving a call renames the devices after it
set count(M) 0
set count(C) 0

proc mos {type x y d g s b w l} {
    device $type M[incr ::count(M)] $x $y [list D $d G $g S $s B $b] [list w $w l $l]
}

proc inverter {x y in out wn wp comment {l 0.13u}} {
    mos pmos $x [expr {$y - 50}] $out $in vdd vdd $wp $l
    mos nmos $x [expr {$y + 50}] $out $in vss vss $wn $l
    text [expr {$x + 60}] [expr {$y - 10}] $comment
}

proc nand2 {x y a b out mid} {
    mos pmos $x [expr {$y - 60}] $out $a vdd vdd 1u 0.13u
    mos pmos [expr {$x + 120}] [expr {$y - 60}] $out $b vdd vdd 1u 0.13u
    mos nmos $x [expr {$y + 40}] $out $a $mid vss 0.5u 0.13u
    mos nmos $x [expr {$y + 140}] $mid $b vss vss 0.5u 0.13u
    text [expr {$x + 60}] [expr {$y + 80}] {gating of the delayed phase}
}

proc nor2 {x y a b out mid} {
    mos pmos $x [expr {$y - 140}] $mid $a vdd vdd 2u 0.13u
    mos pmos $x [expr {$y - 40}] $out $b $mid vdd 2u 0.13u
    mos nmos $x [expr {$y + 60}] $out $a vss vss 0.5u 0.13u
    mos nmos [expr {$x + 120}] [expr {$y + 60}] $out $b vss vss 0.5u 0.13u
    text [expr {$x + 60}] [expr {$y - 100}] {waits for the other phase}
}

# output pair from complementary nodes
proc buffers {x y true complement out outb} {
    inverter $x $y $complement $out 1u 2u {drives 300 fF of switch gates}
    inverter [expr {$x + 250}] $y $true $outb 1u 2u {drives 300 fF of switch gates}
}

# rc delay, restored and, where asked for, inverted
proc delay {x y in slow out inverted cap comment} {
    inverter $x $y $in $slow 0.5u 1u {long l sets the delay} 1u
    device cap C[incr ::count(C)] [expr {$x + 130}] [expr {$y + 200}] [list c0 $slow c1 vss] [list w $cap l $cap] $comment
    inverter [expr {$x + 250}] $y $slow $out 0.5u 1u {restores the edge}
    if {$inverted ne ""} {
        inverter [expr {$x + 500}] $y $out $inverted 0.5u 1u {drives a buffer pair and gates}
    }
}

sheet clockgen
pins -400 -600 {
    vdd inout vss inout clk in rst in cal in bit in
    p1 out p1b out p1d out p1db out p2 out p2b out p2d out p2db out
    fh out fhb out fl out flb out si out sib out sc out scb out rs out rsb out
}

# input buffers
text 0 -2000 {input buffers}
set x 0
foreach {in low high} {clk ck_n ck_p cal cal_n cal_p bit bit_n bit_p rst rst_n rst_p} {
    inverter $x -1800 $in $low 0.5u 1u {small input load}
    inverter [expr {$x + 250}] -1800 $low $high 0.5u 1u {fans out to a few gates}
    incr x 500
}

# non-overlapping phases
foreach {phase x clock other} {1 0 ck_n f2 2 3000 ck_p f1} {
    set a a$phase
    set d d$phase
    text $x -1500 "phase $phase"
    nor2 $x -1200 $clock $other $a nor${phase}_mid
    inverter [expr {$x + 300}] -1200 $a ${a}b 0.5u 1u {predriver of one output}
    buffers [expr {$x + 550}] -1200 $a ${a}b p$phase p${phase}b

    text $x -850 "bottom-plate delay $phase"
    delay $x -600 $a s$phase $d ${d}b 7u "sets the p$phase to p${phase}d delay"
    buffers [expr {$x + 800}] -600 $d ${d}b p${phase}d p${phase}db

    text $x -250 "non-overlap delay $phase"
    delay $x 0 $d g$phase f$phase {} 8u {keeps gated outputs clear of the other phase}
}

# gated outputs
set x 0
foreach {name phase select} {fh d2 bit_p fl d2 bit_n si d1 cal_n sc d1 cal_p} {
    text $x 550 "$name gate"
    nand2 $x 800 $phase $select ${name}_n ${name}_mid
    inverter [expr {$x + 250}] 800 ${name}_n ${name}_p 0.5u 1u {predriver of one output}
    buffers [expr {$x + 500}] 1200 ${name}_p ${name}_n $name ${name}b
    incr x 1000
}

# reset
text 0 1800 reset
buffers 0 2000 rst_p rst_n rs rsb

set estimates {}
foreach net [internal_nets] {
    lappend estimates $net 2f
}
wires 0 -2300 $estimates

save
