vsup vdd 0 {vdd}
vsupb vddb 0 {vdd}

xbias vddb 0 ib1 ib2 ibt bias
vib2 vddb ib2 0

* ota1 as wired, trim dac included
xota1 vdd 0 sump sumn outp outn vcmo vcmi p1 p1b p2 p2b ib1 ibt t0 t1 t2 t3 t4 t5 ota1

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

* clocks start in phase 2 so that .op holds it
vp1 p1s 0 pulse(0 {vdd} 249n 1n 1n 244n 500n)
vp1b p1bs 0 pulse({vdd} 0 249n 1n 1n 244n 500n)
vp2 p2s 0 pulse({vdd} 0 244n 1n 1n 254n 500n)
vp2b p2bs 0 pulse(0 {vdd} 244n 1n 1n 254n 500n)
rp1 p1s p1 50
rp1b p1bs p1b 50
rp2 p2s p2 50
rp2b p2bs p2b 50

* integrator 1 in phase 2: Cs1 through its switches, Ci1, and Cs2 of the next stage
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

* The summing nodes and the cmfb control node see only capacitors and gates, so each is tied
* through 10 Meg to the level that the switches give it in the clocked circuit. The control node
* lies inside ota1 and is reached by its flattened name, which the drawn cell labels.
etiep tiep 0 value={v(vcmi) + (v(outn) - v(outp)) / 2}
etien tien 0 value={v(vcmi) + (v(outp) - v(outn)) / 2}
etiec tiec 0 value={(v(outp) + v(outn)) / 2 - v(vcmo) + v(xota1.cmref)}
rtiep tiep sump 10meg
rtien tien sumn 10meg
rtiec tiec xota1.cmctl 10meg
