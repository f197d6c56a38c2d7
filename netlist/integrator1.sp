* first integrator: delaying, bottom-plate sampled, Cs1 = 1.2 pF and Ci1 = 7.2 pF a side

.subckt integrator1 vdd vss inp inn outp outn vrefp vrefn vcmo vcmi
+ p1 p1b p2 p2b p1d p1db p2d p2db fh fhb fl flb si sib sc scb rs rsb
+ ibias ibtrim t0 t1 t2 t3 t4 t5

* op-amp: the p-side summing node is its inverting input
xota vdd vss sumn sump outp outn vcmo vcmi p1 p1b p2 p2b ibias ibtrim t0 t1 t2 t3 t4 t5 ota1

* p-side bottom plate
xsinp inp botp si sib vdd vss tgate wn=8u wp=16u
xscp vcmo botp sc scb vdd vss tgate wn=8u wp=16u
xrhp vrefp botp fh fhb vdd vss tgate wn=2u wp=4u
xrlp vrefn botp fl flb vdd vss tgate wn=2u wp=4u

* n-side bottom plate
xsinn inn botn si sib vdd vss tgate wn=8u wp=16u
xscn vcmo botn sc scb vdd vss tgate wn=8u wp=16u
xrhn vrefn botn fh fhb vdd vss tgate wn=2u wp=4u
xrln vrefp botn fl flb vdd vss tgate wn=2u wp=4u

* top plates
xtcp vcmi topp p1 p1b vdd vss tgate wn=1u wp=2u
xttp topp sump p2 p2b vdd vss tgate wn=1u wp=2u
xtcn vcmi topn p1 p1b vdd vss tgate wn=1u wp=2u
xttn topn sumn p2 p2b vdd vss tgate wn=1u wp=2u

* reset: summing nodes to vcmi, outputs shorted
xrsp vcmi sump rs rsb vdd vss tgate wn=1u wp=2u
xrsn vcmi sumn rs rsb vdd vss tgate wn=1u wp=2u
xrso outp outn rs rsb vdd vss tgate wn=4u wp=8u

* Cs1, four 0.3 pF units a side
xcsp1 topp botp cap_cmim w=14.1u l=14.1u
xcsp2 topp botp cap_cmim w=14.1u l=14.1u
xcsp3 topp botp cap_cmim w=14.1u l=14.1u
xcsp4 topp botp cap_cmim w=14.1u l=14.1u
xcsn1 topn botn cap_cmim w=14.1u l=14.1u
xcsn2 topn botn cap_cmim w=14.1u l=14.1u
xcsn3 topn botn cap_cmim w=14.1u l=14.1u
xcsn4 topn botn cap_cmim w=14.1u l=14.1u

* Ci1, twenty-four units a side
xcip1 sump outp cap_cmim w=14.1u l=14.1u
xcip2 sump outp cap_cmim w=14.1u l=14.1u
xcip3 sump outp cap_cmim w=14.1u l=14.1u
xcip4 sump outp cap_cmim w=14.1u l=14.1u
xcip5 sump outp cap_cmim w=14.1u l=14.1u
xcip6 sump outp cap_cmim w=14.1u l=14.1u
xcip7 sump outp cap_cmim w=14.1u l=14.1u
xcip8 sump outp cap_cmim w=14.1u l=14.1u
xcip9 sump outp cap_cmim w=14.1u l=14.1u
xcip10 sump outp cap_cmim w=14.1u l=14.1u
xcip11 sump outp cap_cmim w=14.1u l=14.1u
xcip12 sump outp cap_cmim w=14.1u l=14.1u
xcip13 sump outp cap_cmim w=14.1u l=14.1u
xcip14 sump outp cap_cmim w=14.1u l=14.1u
xcip15 sump outp cap_cmim w=14.1u l=14.1u
xcip16 sump outp cap_cmim w=14.1u l=14.1u
xcip17 sump outp cap_cmim w=14.1u l=14.1u
xcip18 sump outp cap_cmim w=14.1u l=14.1u
xcip19 sump outp cap_cmim w=14.1u l=14.1u
xcip20 sump outp cap_cmim w=14.1u l=14.1u
xcip21 sump outp cap_cmim w=14.1u l=14.1u
xcip22 sump outp cap_cmim w=14.1u l=14.1u
xcip23 sump outp cap_cmim w=14.1u l=14.1u
xcip24 sump outp cap_cmim w=14.1u l=14.1u
xcin1 sumn outn cap_cmim w=14.1u l=14.1u
xcin2 sumn outn cap_cmim w=14.1u l=14.1u
xcin3 sumn outn cap_cmim w=14.1u l=14.1u
xcin4 sumn outn cap_cmim w=14.1u l=14.1u
xcin5 sumn outn cap_cmim w=14.1u l=14.1u
xcin6 sumn outn cap_cmim w=14.1u l=14.1u
xcin7 sumn outn cap_cmim w=14.1u l=14.1u
xcin8 sumn outn cap_cmim w=14.1u l=14.1u
xcin9 sumn outn cap_cmim w=14.1u l=14.1u
xcin10 sumn outn cap_cmim w=14.1u l=14.1u
xcin11 sumn outn cap_cmim w=14.1u l=14.1u
xcin12 sumn outn cap_cmim w=14.1u l=14.1u
xcin13 sumn outn cap_cmim w=14.1u l=14.1u
xcin14 sumn outn cap_cmim w=14.1u l=14.1u
xcin15 sumn outn cap_cmim w=14.1u l=14.1u
xcin16 sumn outn cap_cmim w=14.1u l=14.1u
xcin17 sumn outn cap_cmim w=14.1u l=14.1u
xcin18 sumn outn cap_cmim w=14.1u l=14.1u
xcin19 sumn outn cap_cmim w=14.1u l=14.1u
xcin20 sumn outn cap_cmim w=14.1u l=14.1u
xcin21 sumn outn cap_cmim w=14.1u l=14.1u
xcin22 sumn outn cap_cmim w=14.1u l=14.1u
xcin23 sumn outn cap_cmim w=14.1u l=14.1u
xcin24 sumn outn cap_cmim w=14.1u l=14.1u

* output load, two units a side
* At the start of phase 2 the bottom plates step by 0.6 V faster than the op-amp answers, and the
* outputs follow the summing nodes through Ci1. The load holds the dip of each output, which the
* swing benches see in the x1 margins.
xclp1 outp vss cap_cmim w=14.1u l=14.1u
xclp2 outp vss cap_cmim w=14.1u l=14.1u
xcln1 outn vss cap_cmim w=14.1u l=14.1u
xcln2 outn vss cap_cmim w=14.1u l=14.1u

* wiring estimates
cw1 botp vss 20f
cw2 botn vss 20f
cw3 topp vss 15f
cw4 topn vss 15f
cw5 sump vss 20f
cw6 sumn vss 20f
.ends integrator1
