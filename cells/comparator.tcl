source [file join [file dirname [info script]] schematic.tcl]

sheet comparator
pins -400 -600 {vdd inout vss inout inp in inn in clk in q out qb out}

# strongarm core
text -40 -500 {strongarm latch}
device nmos M1 0 200 {D tail G clk S vss B vss} {w 2u l 0.13u} {tail sized for 1 ns strobe at ss}
device nmos M2 -200 60 {D dp G inp S tail B vss} {w 4u l 0.5u} {2 um2, offset sigma near 5 mV}
device nmos M3 200 60 {D dn G inn S tail B vss} {w 4u l 0.5u} {matches the inp device}
device nmos M4 -200 -80 {D op G on S dp B vss} {w 2u l 0.26u} {latch nmos, twice minimum l for matching}
device nmos M5 200 -80 {D on G op S dn B vss} {w 2u l 0.26u}
device pmos M6 -200 -220 {D op G on S vdd B vdd} {w 2u l 0.26u} {latch pmos}
device pmos M7 200 -220 {D on G op S vdd B vdd} {w 2u l 0.26u} {latch pmos}
device pmos M8 -420 -220 {D op G clk S vdd B vdd} {w 0.5u l 0.13u} {reset only, small for low load}
device pmos M9 420 -220 {D on G clk S vdd B vdd} {w 0.5u l 0.13u} {reset only}
device pmos M10 -420 -40 {D dp G clk S vdd B vdd} {w 0.5u l 0.13u} {clears dp, no memory}
device pmos M11 420 -40 {D dn G clk S vdd B vdd} {w 0.5u l 0.13u} {clears dn, no memory}

# equal loads on op and on
device pmos M12 700 -250 {D opb G op S vdd B vdd} {w 1u l 0.13u} {same load on both sides}
device nmos M13 700 -150 {D opb G op S vss B vss} {w 0.5u l 0.13u}
device pmos M14 700 150 {D onb G on S vdd B vdd} {w 1u l 0.13u} {same load on both sides}
device nmos M15 700 250 {D onb G on S vss B vss} {w 0.5u l 0.13u}

# sr latch
text 950 -500 {sr latch}
device pmos M16 1000 -340 {D sq G onb S vdd B vdd} {w 2u l 0.13u} {drives the bit input and pin}
device pmos M17 1000 -240 {D q G qb S sq B vdd} {w 2u l 0.13u}
device nmos M18 1000 -140 {D q G onb S vss B vss} {w 1u l 0.13u}
device nmos M19 1120 -140 {D q G qb S vss B vss} {w 1u l 0.13u}
device pmos M20 1000 160 {D sqb G opb S vdd B vdd} {w 2u l 0.13u} {mirror of the q gate}
device pmos M21 1000 260 {D qb G q S sqb B vdd} {w 2u l 0.13u}
device nmos M22 1000 360 {D qb G opb S vss B vss} {w 1u l 0.13u}
device nmos M23 1120 360 {D qb G q S vss B vss} {w 1u l 0.13u}

wires -1600 -600 {dn 2f dp 2f on 3f onb 2f op 3f opb 2f sq 2f sqb 2f tail 2f}

save
