source [file join [file dirname [info script]] draw.tcl]

namespace eval trim_dac {
    namespace import ::draw::rect ::draw::pin
}

# via stack from metal lo up to metal hi, centred on x y
proc trim_dac::stack {x y lo hi {pad 0.4}} {
    for {set m $lo} {$m <= $hi} {incr m} {
        set half [expr {$m == 1 ? 0.15 : $pad / 2.0}]
        rect m$m [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    for {set m $lo} {$m < $hi} {incr m} {
        rect via$m [expr {$x - 0.11}] [expr {$y - 0.11}] [expr {$x + 0.11}] [expr {$y + 0.11}]
    }
}

proc trim_dac::hline {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc trim_dac::vline {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc trim_dac::build {} {
    # unit sources, rows bottom to top, columns left to right
    # bit 0 takes the centre unit and every other net pairs about it
    set rows 9
    set columns 11
    set units {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            dict set units $r,$c dummy
        }
    }
    foreach {r net} {0 com3 1 com2 2 com2 3 com1 4 com0 5 com1 6 com2 7 com2 8 com3} {
        dict set units $r,5 $net
    }
    for {set r 0} {$r < $rows} {incr r} {
        dict set units $r,1 [expr {$r == 4 ? "com3" : "com4"}]
    }
    foreach {r net} {1 com3 2 com3 3 vbp 4 com5 5 vbp 6 com5 7 vbp} {
        dict set units $r,0 $net
    }
    for {set c 2} {$c <= 4} {incr c} {
        for {set r 0} {$r < $rows} {incr r} {
            dict set units $r,$c [expr {($r + $c) % 2 == 0 ? "vbp" : "com5"}]
        }
    }
    dict set units 4,4 com5

    # point symmetry about the centre unit
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < 5} {incr c} {
            dict set units [expr {$rows - 1 - $r}],[expr {$columns - 1 - $c}] [dict get $units $r,$c]
        }
    }

    # tracks in the gap left of each column
    set tracks {}
    for {set c 0} {$c < $columns} {incr c} {
        set nets {}
        for {set r 0} {$r < $rows} {incr r} {
            set net [dict get $units $r,$c]
            if {$net ne "dummy" && [lsearch $nets $net] < 0} {
                lappend nets $net
            }
        }
        dict set tracks $c $nets
    }

    set pitch_y 1.9
    set array_y 33.2
    set x0(-1) 1.0
    for {set c 0} {$c <= $columns} {incr c} {
        set count [expr {$c < $columns ? [llength [dict get $tracks $c]] : 0}]
        set x0($c) [expr {$x0([expr {$c - 1}]) + 7.0 + 0.5 * max($count, 1)}]
    }
    set array_right [expr {$x0($columns) + 7.3}]

    # bus channel below the array, m3
    set bus_names {vbp com5 com4 com3 com2 com1 com0 vdd ibias tail nd ampout vr vcmi vss}
    set index 0
    foreach net $bus_names {
        set bus($net) [expr {31.6 - 0.8 * $index}]
        incr index
    }

    for {set r -1} {$r <= $rows} {incr r} {
        set y [expr {$array_y + ($r + 1) * $pitch_y}]
        for {set c -1} {$c <= $columns} {incr c} {
            draw::place D sg13_lv_pmos $x0($c) $y w 1 l 6 nf 1 topc 1 botc 0 guard 0 viasrc 0 viadrn 0 viagate 0
            set net dummy
            if {$r >= 0 && $r < $rows && $c >= 0 && $c < $columns} {
                set net [dict get $units $r,$c]
            }
            set x $x0($c)
            if {$net eq "dummy"} {
                # source, drain and gate on vdd
                rect m1 [expr {$x + 0.33}] [expr {$y + 1.24}] [expr {$x + 0.59}] [expr {$y + 1.61}]
                rect m1 [expr {$x + 6.71}] [expr {$y + 1.24}] [expr {$x + 6.97}] [expr {$y + 1.61}]
                rect m1 [expr {$x + 0.33}] [expr {$y + 1.45}] [expr {$x + 6.97}] [expr {$y + 1.61}]
            } else {
                set j [lsearch [dict get $tracks $c] $net]
                set xt [expr {$x0([expr {$c - 1}]) + 7.47 + 0.5 * $j}]
                rect m1 [expr {$xt - 0.15}] [expr {$y + 0.66}] [expr {$x + 0.59}] [expr {$y + 0.96}]
                stack $xt [expr {$y + 0.81}] 1 2 0.3
            }
            stack [expr {$x + 6.84}] [expr {$y + 0.81}] 1 2 0.3
        }
    }

    # vbp gate line of each row
    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {$array_y + ($r + 1) * $pitch_y}]
        set first 0
        set last [expr {$columns - 1}]
        if {[dict get $units $r,0] eq "dummy"} { set first 1 }
        if {[dict get $units $r,$last] eq "dummy"} { incr last -1 }
        set left [expr {$x0([expr {$first - 1}]) + 7.3}]
        set right [expr {$x0($last) + 6.63}]
        rect m1 $left [expr {$y + 1.45}] $right [expr {$y + 1.61}]
        set bar_y($r) [expr {$y + 1.53}]
        set bar_x($r) [list $left $right]
    }

    # drain tracks, m2 from the bus up to the highest unit
    for {set c 0} {$c < $columns} {incr c} {
        set j 0
        foreach net [dict get $tracks $c] {
            set xt [expr {$x0([expr {$c - 1}]) + 7.47 + 0.5 * $j}]
            set top 0
            for {set r 0} {$r < $rows} {incr r} {
                if {[dict get $units $r,$c] eq $net} { set top $r }
            }
            set y_top [expr {$array_y + ($top + 1) * $pitch_y + 0.96}]
            if {$net eq "vbp"} {
                set y_top [expr {$array_y + ($top + 1) * $pitch_y + 1.68}]
                for {set r 0} {$r <= $top} {incr r} {
                    lassign $bar_x($r) left right
                    if {$xt > $left && $xt < $right} {
                        stack $xt $bar_y($r) 1 2 0.3
                    }
                }
            }
            vline m2 $xt $bus($net) $y_top 0.26
            stack $xt $bus($net) 2 3 0.3
            incr j
        }
    }

    # vdd lines on every source column, n-well ties above and below the array
    set tap_low 32.6
    set tap_high [expr {$array_y + ($rows + 2) * $pitch_y + 0.4}]
    foreach tap_y [list $tap_low $tap_high] {
        rect nsd [expr {$x0(-1) + 0.3}] [expr {$tap_y - 0.2}] [expr {$array_right - 0.3}] [expr {$tap_y + 0.2}]
        rect nsc [expr {$x0(-1) + 0.4}] [expr {$tap_y - 0.11}] [expr {$array_right - 0.4}] [expr {$tap_y + 0.11}]
        rect m1 [expr {$x0(-1) + 0.3}] [expr {$tap_y - 0.3}] [expr {$array_right - 0.3}] [expr {$tap_y + 0.3}]
    }
    set rail_top [expr {$tap_high + 0.2}]
    hline m3 0 160.2 $rail_top 0.8
    for {set c -1} {$c <= $columns} {incr c} {
        set xs [expr {$x0($c) + 6.84}]
        vline m2 $xs $bus(vdd) $rail_top 0.26
        stack $xs $bus(vdd) 2 3 0.3
        stack $xs $tap_low 1 2 0.3
        stack $xs $tap_high 1 2 0.3
        stack $xs $rail_top 2 3 0.3
    }

    # steering switches, ia row above the ib row
    set row_a 17.6
    set row_b 15.2
    set inverter_n 1.2
    set inverter_p 3.4
    set channel 6.35
    set x 3.0
    for {set i 0} {$i < 6} {incr i} {
        set n [expr {1 << $i}]
        set width [expr {0.88 * $n + 0.92}]
        draw::place D sg13_lv_pmos $x $row_a w 1 l 0.5 nf $n topc 1 botc 0 guard 0 viasrc 0 viadrn 0 viagate 0
        draw::place D sg13_lv_pmos $x $row_b w 1 l 0.5 nf $n topc 1 botc 0 guard 0 viasrc 0 viadrn 0 viagate 0
        foreach y [list $row_a $row_b] {
            rect m1 [expr {$x + 0.67}] [expr {$y + 1.45}] [expr {$x + $width - 0.67}] [expr {$y + 1.61}]
        }
        for {set k 0} {$k <= $n} {incr k} {
            set xs [expr {$x + 0.33 + 0.88 * $k}]
            if {$k % 2 == 0} {
                rect m1 $xs [expr {$row_a - 0.5}] [expr {$xs + 0.26}] [expr {$row_a + 0.4}]
                rect m1 $xs [expr {$row_b - 0.5}] [expr {$xs + 0.26}] [expr {$row_b + 0.4}]
            } else {
                set xc [expr {$xs + 0.13}]
                stack $xc [expr {$row_b + 0.81}] 1 4
                stack $xc [expr {$row_a + 0.81}] 1 4
                vline m4 $xc [expr {$row_b + 0.81}] $bus(com$i) 0.3
                stack $xc $bus(com$i) 3 4
            }
        }

        # gates down to the signal channel
        set p1 [expr {$x + $width + 0.4}]
        set p2 [expr {$p1 + 0.6}]
        rect m1 [expr {$x + $width - 0.67}] [expr {$row_a + 1.45}] [expr {$p1 + 0.15}] [expr {$row_a + 1.61}]
        rect m1 [expr {$x + $width - 0.67}] [expr {$row_b + 1.45}] [expr {$p2 + 0.15}] [expr {$row_b + 1.61}]
        set track_b [expr {$channel + 0.7 * $i}]
        set track_d [expr {$channel + 0.7 * ($i + 6)}]
        stack $p1 [expr {$row_a + 1.53}] 1 4
        vline m4 $p1 [expr {$row_a + 1.53}] $track_b 0.3
        stack $p1 $track_b 3 4
        stack $p2 [expr {$row_b + 1.53}] 1 4
        vline m4 $p2 [expr {$row_b + 1.53}] $track_d 0.3
        stack $p2 $track_d 3 4
        set gate_x(tb$i) $p1
        set gate_x(td$i) $p2
        set x [expr {$p2 + 0.6}]
    }
    set switch_right $x
    hline m1 0 [expr {$switch_right - 0.6}] [expr {$row_a - 0.35}] 0.3
    hline m1 0 [expr {$switch_right - 0.6}] [expr {$row_b - 0.35}] 0.3

    # inverters, pmos with its gate below, nmos with its gate above
    for {set i 0} {$i < 6} {incr i} {
        foreach {stage input output} [list 0 t$i tb$i 1 tb$i td$i] {
            set x [expr {3.0 + 5.2 * $i + 2.4 * $stage}]
            draw::place D sg13_lv_pmos $x $inverter_p w 1 l 0.13 nf 1 topc 0 botc 1 guard 0 viasrc 0 viadrn 0 viagate 0
            draw::place D sg13_lv_nmos [expr {$x + 0.31}] $inverter_n w 0.5 l 0.13 nf 1 topc 1 botc 0 guard 0 viasrc 0 viadrn 0 viagate 0
            # input
            rect m1 [expr {$x + 0.585}] [expr {$inverter_n + 0.82}] [expr {$x + 0.845}] [expr {$inverter_p + 0.23}]
            rect m1 [expr {$x + 0.585}] [expr {$inverter_n + 1.4}] [expr {$x + 1.9}] [expr {$inverter_n + 1.7}]
            set xi [expr {$x + 1.75}]
            stack $xi [expr {$inverter_n + 1.55}] 1 2
            # output
            set xo [expr {$x + 0.46}]
            stack $xo [expr {$inverter_n + 0.43}] 1 2 0.3
            stack $xo [expr {$inverter_p + 0.87}] 1 2 0.3
            set track_out [expr {$channel + 0.7 * ($stage == 0 ? $i : $i + 6)}]
            vline m2 $xo [expr {$inverter_n + 0.43}] $track_out 0.26
            stack $xo $track_out 2 3
            set end_x($output) $xo
            if {$stage == 0} {
                vline m2 $xi [expr {$inverter_n + 1.55}] 0 0.3
                pin $input m2 [expr {$xi - 0.15}] 0 [expr {$xi + 0.15}] 0.3 [expr {3 + $i}]
            } else {
                set track_in [expr {$channel + 0.7 * $i}]
                vline m2 $xi [expr {$inverter_n + 1.55}] $track_in 0.3
                stack $xi $track_in 2 3
                lappend end_x(tb$i) $xi
            }
            # supplies
            rect m1 [expr {$x + 0.84}] [expr {$inverter_p + 1.3}] [expr {$x + 1.1}] [expr {$inverter_p + 2.05}]
            rect m1 [expr {$x + 0.84}] 0.3 [expr {$x + 1.1}] [expr {$inverter_n + 0.61}]
        }
    }

    # signal channel
    for {set i 0} {$i < 6} {incr i} {
        set xs [concat $gate_x(tb$i) $end_x(tb$i)]
        hline m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$channel + 0.7 * $i}] 0.3
        set xs [list $gate_x(td$i) $end_x(td$i)]
        hline m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$channel + 0.7 * ($i + 6)}] 0.3
    }

    # inverter supplies and ties
    set inverter_right [expr {3.0 + 5.2 * 5 + 2.4 + 2.2}]
    rect m1 0.8 [expr {$inverter_p + 1.55}] $inverter_right [expr {$inverter_p + 2.55}]
    rect nsd 1.0 [expr {$inverter_p + 1.9}] [expr {$inverter_right - 0.2}] [expr {$inverter_p + 2.4}]
    rect nsc 1.1 [expr {$inverter_p + 2.04}] [expr {$inverter_right - 0.3}] [expr {$inverter_p + 2.26}]
    stack 1.5 [expr {$inverter_p + 2.15}] 1 2
    vline m2 1.5 [expr {$inverter_p + 2.15}] $bus(vdd) 0.3
    stack 1.5 $bus(vdd) 2 3
    rect m1 0 0 160.2 0.6
    rect psd 0.2 0.1 160.0 0.5
    rect psc 0.3 0.19 159.9 0.41

    # one n-well over the array, the switches and the inverter pmos
    rect nwell 0.6 [expr {$inverter_p - 0.2}] [expr {$array_right + 0.3}] [expr {$tap_high + 0.6}]

    # buses
    foreach net {com5 com4 com3 com2 com1 com0} {
        hline m3 1.0 $array_right $bus($net) 0.4
    }
    foreach {net left right} {vbp 1.0 137.0 vdd 1.0 118.0 ibias 109.5 136.6 tail 109.5 133.0
            nd 109.5 126.0 ampout 109.5 138.8 vr 109.5 140.0 vcmi 109.5 136.6 vss 109.5 126.0} {
        hline m3 $left $right $bus($net) 0.4
    }

    # reference amplifier, pmos above the channel with gates facing it
    set pmos_y 33.0
    # x, l, w, drain, gate, source
    foreach {x l w drain gate source} {
        110.0 2 4 ibias ibias vdd
        114.5 2 4 tail ibias vdd
        121.0 4 8 nd vcmi tail
        127.0 4 8 ampout vr tail
    } {
        draw::place D sg13_lv_pmos $x $pmos_y w $w l $l nf 1 topc 0 botc 1 guard 0 viasrc 0 viadrn 0 viagate 0
        foreach {xs net} [list [expr {$x + 0.46}] $drain [expr {$x + $l + 0.84}] $source] {
            stack $xs [expr {$pmos_y + 1.0}] 1 2 0.3
            vline m2 $xs [expr {$pmos_y + 1.0}] $bus($net) 0.26
            stack $xs $bus($net) 2 3
        }
        set xg [expr {$x + 0.65 + $l / 2.0}]
        rect m1 [expr {$xg - 0.15}] [expr {$pmos_y - 0.45}] [expr {$xg + 0.15}] [expr {$pmos_y + 0.23}]
        stack $xg [expr {$pmos_y - 0.3}] 1 2
        vline m2 $xg [expr {$pmos_y - 0.3}] $bus($gate) 0.3
        stack $xg $bus($gate) 2 3
        if {$source eq "vdd"} {
            rect m1 [expr {$x + $l + 0.71}] [expr {$pmos_y + $w + 0.2}] [expr {$x + $l + 0.97}] [expr {$pmos_y + $w + 0.9}]
        }
    }
    rect nwell 109.6 [expr {$pmos_y - 0.1}] 118.2 [expr {$pmos_y + 5.6}]
    rect nsd 110.0 [expr {$pmos_y + 4.9}] 117.8 [expr {$pmos_y + 5.3}]
    rect nsc 110.1 [expr {$pmos_y + 4.99}] 117.7 [expr {$pmos_y + 5.21}]
    rect m1 110.0 [expr {$pmos_y + 4.8}] 117.8 [expr {$pmos_y + 5.4}]

    # input pair in its own well on tail
    rect nwell 120.6 [expr {$pmos_y - 0.1}] 134.4 [expr {$pmos_y + 8.9}]
    rect nsd 133.0 [expr {$pmos_y + 1.0}] 133.6 [expr {$pmos_y + 8.0}]
    rect nsc 133.19 [expr {$pmos_y + 1.1}] 133.41 [expr {$pmos_y + 7.9}]
    rect m1 133.0 [expr {$pmos_y + 1.0}] 133.6 [expr {$pmos_y + 8.0}]
    rect m1 131.8 [expr {$pmos_y + 4.0}] 133.0 [expr {$pmos_y + 4.3}]

    # nmos below the channel with gates facing it
    set nmos_top 17.0
    # x, l, w, fingers, drain, gate, source
    foreach {x l w nf drain gate source} {
        111.0 8 1 1 nd nd vss
        121.0 8 1 1 ampout nd vss
        131.0 1 5 4 vbp ampout vr
    } {
        set y [expr {$nmos_top + 1.0 - $w}]
        draw::place D sg13_lv_nmos $x $y w $w l $l nf $nf topc 1 botc 0 guard 0 viasrc 0 viadrn 0 viagate 0
        set pitch [expr {$l + 0.38}]
        for {set k 0} {$k <= $nf} {incr k} {
            set xs [expr {$x + 0.15 + $pitch * $k}]
            set net [expr {$k % 2 == 0 ? $drain : $source}]
            set ys [expr {$y + 0.68}]
            stack $xs $ys 1 4
            vline m4 $xs $ys $bus($net) 0.3
            stack $xs $bus($net) 3 4
            if {$net eq "vss"} {
                rect m1 [expr {$xs - 0.13}] 12.2 [expr {$xs + 0.13}] [expr {$y + 0.4}]
            }
        }
        set gate_y [expr {$y + $w + 0.32}]
        rect m1 [expr {$x + 0.36}] $gate_y [expr {$x + $pitch * $nf - 0.06}] [expr {$gate_y + 0.16}]
        set xg [expr {$x + 0.34 + $l / 2.0}]
        rect m1 [expr {$xg - 0.15}] $gate_y [expr {$xg + 0.15}] [expr {$gate_y + 0.7}]
        stack $xg [expr {$gate_y + 0.55}] 1 4
        vline m4 $xg [expr {$gate_y + 0.55}] $bus($gate) 0.3
        stack $xg $bus($gate) 3 4
    }
    rect psd 110.0 11.9 137.5 12.5
    rect psc 110.1 11.99 137.4 12.41
    rect m1 110.0 11.8 137.5 12.6
    rect m1 110.0 0.3 110.6 12.0

    # reference resistor, 13 series legs of 23 um
    set res_x 140.0
    set res_y 1.0
    box values ${res_x}um ${res_y}um ${res_x}um ${res_y}um
    magic::gencell sg13g2::rppd R1 w 0.5 l 23 nx 13 snake 0 bar 0 vias 0 guard 1
    select clear
    for {set k 0} {$k < 12} {incr k} {
        set xa [expr {$res_x + 0.58 + 0.98 * $k}]
        set xb [expr {$res_x + 1.04 + 0.98 * ($k + 1)}]
        if {$k % 2 == 0} {
            rect m1 $xa [expr {$res_y + 24.19}] $xb [expr {$res_y + 24.35}]
        } else {
            rect m1 $xa [expr {$res_y + 0.63}] $xb [expr {$res_y + 0.79}]
        }
    }
    set xr [expr {$res_x + 12.57}]
    stack $xr [expr {$res_y + 24.27}] 1 2 0.3
    vline m2 $xr [expr {$res_y + 24.27}] $bus(vr) 0.26
    stack $xr $bus(vr) 2 3
    hline m3 138.0 $xr $bus(vr) 0.4
    rect m1 [expr {$res_x + 0.58}] $res_y [expr {$res_x + 1.04}] [expr {$res_y + 0.7}]
    rect m1 [expr {$res_x + 5.0}] 0.3 [expr {$res_x + 7.0}] [expr {$res_y + 0.1}]

    # 0.5 pF cap, top plate to ampout through a stack left of it
    set cap_x 141.0
    set cap_y 30.0
    box values ${cap_x}um ${cap_y}um ${cap_x}um ${cap_y}um
    magic::gencell sg13g2::cap_cmim C1 w 18 l 18
    select clear
    box values 138.6um 24.4um 138.6um 24.4um
    magic::gencell sg13g2::via V1 metalbot metal3 metaltop metal6
    set top_via [box values]
    select clear
    rect m3 138.4 22.6 [expr {([lindex $top_via 0] + [lindex $top_via 2]) / 2.0 + 0.2}] [expr {([lindex $top_via 1] + [lindex $top_via 3]) / 2.0 + 0.2}]
    rect m6 137.6 23.6 139.6 40.0
    rect m6 137.6 38.0 143.0 40.0

    # bottom plate to the resistor guard ring, which is on vss
    rect m5 149.0 27.6 151.0 30.4
    box values 149.2um 27.4um 149.2um 27.4um
    magic::gencell sg13g2::via V2 metalbot metal1 metaltop metal5
    select clear
    rect m1 149.2 [expr {$res_y + 24.9}] 150.0 28.0

    # common-mode copy above the array: 63 units of 1u/6u in four rows, then
    # the always-on cascode, 63 fingers of 1u/0.5u
    set copy_x 1.0
    set copy_y [expr {$rail_top + 0.9}]
    set copy_rows {16 16 16 15}
    set unit_pitch 6.38
    set vbp_x 107.3
    set vss_x 108.5
    foreach n $copy_rows {
        set y $copy_y
        draw::place D sg13_lv_pmos $copy_x $y w 1 l 6 nf $n topc 1 botc 0 guard 0 viasrc 0 viadrn 0 viagate 0
        rect m1 [expr {$copy_x + 0.67}] [expr {$y + 1.45}] [expr {$vbp_x + 0.15}] [expr {$y + 1.61}]
        for {set k 0} {$k <= $n} {incr k} {
            stack [expr {$copy_x + 0.46 + $unit_pitch * $k}] [expr {$y + 0.81}] 1 2 0.3
        }
        set copy_y [expr {$copy_y + $pitch_y}]
    }
    set first_row [expr {$rail_top + 0.9}]
    set last_row [expr {$copy_y - $pitch_y}]
    set cascode_y [expr {$last_row + 2.6}]
    set cascode_x [expr {$vss_x - 1.4 - (0.88 * 63 + 0.92)}]

    # unit sources to the vdd rail, drains up to comcm
    set fingers [tcl::mathfunc::max {*}$copy_rows]
    for {set k 0} {$k <= $fingers} {incr k} {
        set xs [expr {$copy_x + 0.46 + $unit_pitch * $k}]
        set reach $last_row
        foreach n $copy_rows {
            if {$k > $n} {
                set reach [expr {$reach - $pitch_y}]
            }
        }
        if {$k % 2 == 0} {
            vline m2 $xs $rail_top [expr {$reach + 0.81}] 0.26
            stack $xs $rail_top 2 3 0.3
        } else {
            vline m2 $xs [expr {$first_row + 0.81}] [expr {$cascode_y - 0.35}] 0.26
            stack $xs [expr {$cascode_y - 0.35}] 1 2 0.3
        }
    }

    # gates of the four rows to vbp, down to its bus on m4
    vline m1 $vbp_x [expr {$first_row + 1.45}] [expr {$last_row + 1.61}] 0.3
    stack $vbp_x [expr {$first_row + 1.53}] 1 4
    vline m4 $vbp_x [expr {$first_row + 1.53}] $bus(vbp) 0.3
    stack $vbp_x $bus(vbp) 3 4

    # cascode: even fingers on comcm below, odd ones on icm above
    set icm_y [expr {$cascode_y + 2.3}]
    draw::place D sg13_lv_pmos $cascode_x $cascode_y w 1 l 0.5 nf 63 topc 1 botc 0 guard 0 viasrc 0 viadrn 0 viagate 0
    for {set k 0} {$k <= 63} {incr k} {
        set xs [expr {$cascode_x + 0.33 + 0.88 * $k}]
        if {$k % 2 == 0} {
            rect m1 $xs [expr {$cascode_y - 0.5}] [expr {$xs + 0.26}] [expr {$cascode_y + 0.4}]
        } else {
            set xc [expr {$xs + 0.13}]
            stack $xc [expr {$cascode_y + 0.81}] 1 2 0.3
            vline m2 $xc [expr {$cascode_y + 0.81}] $icm_y 0.26
            stack $xc $icm_y 2 3 0.3
        }
    }
    hline m1 [expr {$copy_x + 6.69}] [expr {$cascode_x + 0.88 * 63 + 0.59}] [expr {$cascode_y - 0.35}] 0.3
    hline m3 0 [expr {$cascode_x + 0.88 * 63 + 0.46}] $icm_y 0.4

    # cascode gate to vss, down to the bus extended left of the amplifier
    rect m1 [expr {$cascode_x + 0.67}] [expr {$cascode_y + 1.45}] [expr {$vss_x + 0.15}] [expr {$cascode_y + 1.61}]
    stack $vss_x [expr {$cascode_y + 1.53}] 1 4
    vline m4 $vss_x [expr {$cascode_y + 1.53}] $bus(vss) 0.3
    stack $vss_x $bus(vss) 3 4
    hline m3 [expr {$vss_x - 0.2}] 109.5 $bus(vss) 0.4
    rect nwell 0.6 $tap_high [expr {$vss_x - 0.5}] [expr {$icm_y + 0.5}]

    # ports
    set top [expr {$icm_y + 0.5}]
    foreach {net xp} {vcmi 135.6 ibias 136.4} {
        vline m2 $xp $bus($net) $top 0.3
        stack $xp $bus($net) 2 3
    }
    pin vdd m3 0 [expr {$rail_top - 0.4}] 1.0 [expr {$rail_top + 0.4}] 1
    pin vss m1 0 0 1.0 0.6 2
    pin ia m1 0 [expr {$row_a - 0.5}] 0.5 [expr {$row_a - 0.2}] 9
    pin ib m1 0 [expr {$row_b - 0.5}] 0.5 [expr {$row_b - 0.2}] 10
    pin vcmi m2 135.45 [expr {$top - 0.3}] 135.75 $top 11
    pin ibias m2 136.25 [expr {$top - 0.3}] 136.55 $top 12
    pin icm m3 0 [expr {$icm_y - 0.2}] 0.3 [expr {$icm_y + 0.2}] 13
}

if {[cellname list exists trim_dac] ne "0"} {
    cellname delete trim_dac
}
load trim_dac -silent
trim_dac::build
namespace delete trim_dac
