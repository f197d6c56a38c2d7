* ALAMID second-order single-bit modulator, whole transistor circuit

.subckt modulator vdd vss inp inn vrefp vrefn clk rst cal t0 t1 t2 t3 t4 t5 bit
xbias vdd vss ib1 ib2 ibt bias
xref vrefp vrefn vcmo vcmi vss refgen
xclk vdd vss clk rst cal bit p1 p1b p1d p1db p2 p2b p2d p2db fh fhb fl flb si sib sc scb rs rsb clockgen

xint1 vdd vss inp inn x1p x1n vrefp vrefn vcmo vcmi
+ p1 p1b p2 p2b p1d p1db p2d p2db fh fhb fl flb si sib sc scb rs rsb
+ ib1 ibt t0 t1 t2 t3 t4 t5 integrator1

xint2 vdd vss x1p x1n x2p x2n vrefp vrefn vcmo vcmi
+ p1 p1b p2 p2b p1d p1db p2d p2db fh fhb fl flb rs rsb ib2 integrator2

* strobed on the rising edge of phase 1, reset in phase 2
xcmp vdd vss x2p x2n p1 bit bitb comparator

* wiring estimates
cw1 x1p vss 30f
cw2 x1n vss 30f
cw3 x2p vss 15f
cw4 x2n vss 15f
cw5 vcmo vss 50f
cw6 vcmi vss 50f
cw7 ib1 vss 10f
cw8 ib2 vss 10f
cw9 ibt vss 10f
cw10 bitb vss 2f

* phase and select lines run along both integrators
cw11 p1 vss 50f
cw12 p1b vss 50f
cw13 p2 vss 50f
cw14 p2b vss 50f
cw15 p1d vss 40f
cw16 p1db vss 40f
cw17 p2d vss 40f
cw18 p2db vss 40f
cw19 fh vss 30f
cw20 fhb vss 30f
cw21 fl vss 30f
cw22 flb vss 30f
cw23 si vss 20f
cw24 sib vss 20f
cw25 sc vss 20f
cw26 scb vss 20f
cw27 rs vss 40f
cw28 rsb vss 40f
.ends modulator
