vsup vdd 0 {vdd}
vsupb vddb 0 {vdd}

xbias vddb 0 ib1 ib2 ibt bias
vib2 vddb ib2 0

* ota1 taken apart so that the loops can be broken
xota vdd 0 gatep gaten outp outn ctlgate cmref ib1 x1p x1n trimcm ota
xcmfb vdd 0 outp outn ctl cmref vcmo p1 p1b p2 p2b cmfb
xtrim vdd 0 t0 t1 t2 t3 t4 t5 x1n x1p vcmi ibt trimcm trim_dac
cwtrimcm trimcm 0 3f

* mid code
vt5 t5s 0 {vdd}
rt5 t5s t5 50
vt4 t4s 0 0
rt4 t4s t4 50
vt3 t3s 0 0
rt3 t3s t3 50
vt2 t2s 0 0
rt2 t2s t2 50
vt1 t1s 0 0
rt1 t1s t1 50
vt0 t0s 0 0
rt0 t0s t0 50

* references
vcmosrc vcmos 0 {vcm}
rcmo vcmos vcmol 10
lcmo vcmol vcmo 1n
vcmisrc vcmis 0 {vcm / 2}
rcmi vcmis vcmil 10
lcmi vcmil vcmi 1n
vrefnsrc vrefns 0 {vrefn}
rrefn vrefns vrefnl 10
lrefn vrefnl vrefn 1n

* clocks start in phase 2 so that .op and .ac hold it
vp1 p1s 0 pulse(0 {vdd} 249n 1n 1n 244n 500n)
vp1b p1bs 0 pulse({vdd} 0 249n 1n 1n 244n 500n)
vp2 p2s 0 pulse({vdd} 0 244n 1n 1n 254n 500n)
vp2b p2bs 0 pulse(0 {vdd} 244n 1n 1n 254n 500n)
rp1 p1s p1 50
rp1b p1bs p1b 50
rp2 p2s p2 50
rp2b p2bs p2b 50

* integrator 1 in phase 2: Cs1 through its switches, Ci1, and Cs2 of the next stage
* the integrator's transmission gates, written out as devices since they lie outside ota1
xtoppn topp p2 sump 0 sg13_lv_nmos w=1u l=0.13u
xtoppp sump p2b topp vdd sg13_lv_pmos w=2u l=0.13u
xtopnn topn p2 sumn 0 sg13_lv_nmos w=1u l=0.13u
xtopnp sumn p2b topn vdd sg13_lv_pmos w=2u l=0.13u
xrefpn botp p2 vrefn 0 sg13_lv_nmos w=2u l=0.13u
xrefpp vrefn p2b botp vdd sg13_lv_pmos w=4u l=0.13u
xrefnn botn p2 vrefn 0 sg13_lv_nmos w=2u l=0.13u
xrefnp vrefn p2b botn vdd sg13_lv_pmos w=4u l=0.13u
xcs1p topp botp cap_cmim w=28.23u l=28.23u
xcs1n topn botn cap_cmim w=28.23u l=28.23u
xci1p sump outn cap_cmim w=69.07u l=69.07u
xci1n sumn outp cap_cmim w=69.07u l=69.07u
xcs2p outp vcmi cap_cmim w=24.42u l=24.42u
xcs2n outn vcmi cap_cmim w=24.42u l=24.42u
xclp outp 0 cap_cmim w=19.94u l=19.94u
xcln outn 0 cap_cmim w=19.94u l=19.94u
cwirep outp 0 50f
cwiren outn 0 50f

* loop breaks at the input gates and at the cmctl gate
vinjp gatep sump dc 0 ac 0.5
vinjn gaten sumn dc 0 ac 0.5 180
vinjc ctlgate ctl dc 0 ac 0

* The summing nodes and ctl touch only capacitors and gates, and the input pair leaks
* up to hundreds of pA, far more than a 1 T tie can hold. Each is tied through 10 Meg
* instead, to the level that the switches would give it, so the dc point is the settled
* one at every corner. The ties sit more than three decades below the unity-gain frequencies.
.include loop_ties.inc
