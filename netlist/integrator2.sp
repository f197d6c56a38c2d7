* second integrator: Cs2 = 0.9 pF samples x1, Cd2 = 0.3 pF feeds the bit back, Ci2 = 1.2 pF

.subckt integrator2 vdd vss inp inn outp outn vrefp vrefn vcmo vcmi
+ p1 p1b p2 p2b p1d p1db p2d p2db fh fhb fl flb rs rsb ibias

xota vdd vss sumn sump outp outn vcmo p1 p1b p2 p2b ibias ota2

* Cs2 bottom plates: x1 in phase 1, vcmo in phase 2
xsinp inp sbotp p1d p1db vdd vss tgate wn=4u wp=8u
xscmp vcmo sbotp p2d p2db vdd vss tgate wn=4u wp=8u
xsinn inn sbotn p1d p1db vdd vss tgate wn=4u wp=8u
xscmn vcmo sbotn p2d p2db vdd vss tgate wn=4u wp=8u

* Cd2 bottom plates: vcmo in phase 1, a reference in phase 2
xdcmp vcmo dbotp p1d p1db vdd vss tgate wn=4u wp=8u
xdrhp vrefp dbotp fh fhb vdd vss tgate wn=2u wp=4u
xdrlp vrefn dbotp fl flb vdd vss tgate wn=2u wp=4u
xdcmn vcmo dbotn p1d p1db vdd vss tgate wn=4u wp=8u
xdrhn vrefn dbotn fh fhb vdd vss tgate wn=2u wp=4u
xdrln vrefp dbotn fl flb vdd vss tgate wn=2u wp=4u

* top plates, precharged to vcmi
xtcp vcmi topp p1 p1b vdd vss tgate wn=1u wp=2u
xttp topp sump p2 p2b vdd vss tgate wn=1u wp=2u
xtcn vcmi topn p1 p1b vdd vss tgate wn=1u wp=2u
xttn topn sumn p2 p2b vdd vss tgate wn=1u wp=2u

* reset
xrsp vcmi sump rs rsb vdd vss tgate wn=1u wp=2u
xrsn vcmi sumn rs rsb vdd vss tgate wn=1u wp=2u
xrso outp outn rs rsb vdd vss tgate wn=4u wp=8u

* Cs2 and Cd2 share the top plate
xcsp1 topp sbotp cap_cmim w=14.1u l=14.1u
xcsp2 topp sbotp cap_cmim w=14.1u l=14.1u
xcsp3 topp sbotp cap_cmim w=14.1u l=14.1u
xcdp1 topp dbotp cap_cmim w=14.1u l=14.1u
xcsn1 topn sbotn cap_cmim w=14.1u l=14.1u
xcsn2 topn sbotn cap_cmim w=14.1u l=14.1u
xcsn3 topn sbotn cap_cmim w=14.1u l=14.1u
xcdn1 topn dbotn cap_cmim w=14.1u l=14.1u

* Ci2
xcip1 sump outp cap_cmim w=14.1u l=14.1u
xcip2 sump outp cap_cmim w=14.1u l=14.1u
xcip3 sump outp cap_cmim w=14.1u l=14.1u
xcip4 sump outp cap_cmim w=14.1u l=14.1u
xcin1 sumn outn cap_cmim w=14.1u l=14.1u
xcin2 sumn outn cap_cmim w=14.1u l=14.1u
xcin3 sumn outn cap_cmim w=14.1u l=14.1u
xcin4 sumn outn cap_cmim w=14.1u l=14.1u

* wiring estimates
cw1 sbotp vss 10f
cw2 sbotn vss 10f
cw3 dbotp vss 8f
cw4 dbotn vss 8f
cw5 topp vss 10f
cw6 topn vss 10f
cw7 sump vss 10f
cw8 sumn vss 10f
.ends integrator2
