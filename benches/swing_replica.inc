* Output-stage replicas of both op-amps, for the saturation limits of their outputs. Each
* copies the PMOS source, the NMOS driver and its cascode of the ota cell (keep the sizes
* equal to cells/ota.tcl) at the current set by that op-amp's own bias line, which a unity
* follower copies, so the replicas never load the IP. The follower inputs name the flattened
* nets of the modulator (xdut.ib1, xdut.ib2), which ngspice joins to the nets inside.
eline1 line1 0 xdut.ib1 0 1
eline2 line2 0 xdut.ib2 0 1
vsense out 0 {vcm}

* the cascode source sits near the 0.25 V that the driver leaves it in the op-amp
vcascode casrc 0 0.25

xsource1 out line1 vdd vdd sg13_lv_pmos w=100u l=1u ng=20
xdrivertop1 driver1 line1 vdd vdd sg13_lv_pmos w=100u l=1u ng=20
xdriver1 driver1 driver1 0 0 sg13_lv_nmos w=12u l=0.5u ng=8
xcascodetop1 cascode1 line1 vdd vdd sg13_lv_pmos w=100u l=1u ng=20
xcascode1 cascode1 cascode1 casrc 0 sg13_lv_nmos w=24u l=0.5u ng=8

xsource2 out line2 vdd vdd sg13_lv_pmos w=100u l=1u ng=20
xdrivertop2 driver2 line2 vdd vdd sg13_lv_pmos w=100u l=1u ng=20
xdriver2 driver2 driver2 0 0 sg13_lv_nmos w=12u l=0.5u ng=8
xcascodetop2 cascode2 line2 vdd vdd sg13_lv_pmos w=100u l=1u ng=20
xcascode2 cascode2 cascode2 casrc 0 sg13_lv_nmos w=24u l=0.5u ng=8
