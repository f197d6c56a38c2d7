.option method=gear reltol=1e-4

* circuit of the second op-amp loop bench, phase 2 held
vsup vdd 0 {vdd}
vsupb vddb 0 {vdd}

xbias vddb 0 ib1 ib2 ibt bias
vib1 vddb ib1 0
vibt vddb ibt 0

* ota2 taken apart so that the loops can be broken
xota vdd 0 gatep gaten outp outn ctlgate cmref ib2 x1p x1n 0 ota
xcmfb vdd 0 outp outn ctl cmref vcmo p1 p1b p2 p2b cmfb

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

* integrator 2 in phase 2: Cs2 at vcmo, Cd2 at a reference, Ci2, and the comparator
xtopp topp sump p2 p2b vdd 0 tgate wn=1u wp=2u
xtopn topn sumn p2 p2b vdd 0 tgate wn=1u wp=2u
xsbotp sbotp vcmo p2 p2b vdd 0 tgate wn=4u wp=8u
xsbotn sbotn vcmo p2 p2b vdd 0 tgate wn=4u wp=8u
xdbotp dbotp vrefn p2 p2b vdd 0 tgate wn=2u wp=4u
xdbotn dbotn vrefn p2 p2b vdd 0 tgate wn=2u wp=4u
xcs2p topp sbotp cap_cmim w=24.42u l=24.42u
xcs2n topn sbotn cap_cmim w=24.42u l=24.42u
xcd2p topp dbotp cap_cmim w=14.1u l=14.1u
xcd2n topn dbotn cap_cmim w=14.1u l=14.1u
xci2p sump outn cap_cmim w=28.23u l=28.23u
xci2n sumn outp cap_cmim w=28.23u l=28.23u
* the comparator strobes on the rising edge of p1 at 249 ns, after every run here ends
xcmp vdd 0 outp outn p1 q qb comparator
cwirep outp 0 30f
cwiren outn 0 30f

* loop breaks at the input gates and at the cmctl gate
vinjp gatep sump dc 0 ac 0.5
vinjn gaten sumn dc 0 ac 0.5 180
vinjc ctlgate ctl dc 0 ac 0

.include ../../benches/loop_ties.inc

* output-stage replicas at this op-amp's bias
vline1 xdut.ib1 ib2 0
vline2 xdut.ib2 ib1 0

.control
set stage = 2
.endc

.include opamp_measure.inc
