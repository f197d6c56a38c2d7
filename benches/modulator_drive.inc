* sources of the whole-modulator decks, set by the parameters vin, cal and code

.param period=500n
.param trelease=5u

* The supply, the references and the input rise from 0 V in 200 ns, before the first clock
* edge. The cmfb control nodes see only capacitors and gates, so with everything at its final
* level at t = 0 the operating point has no dc path to settle them and fails at slow_cold.
* Reset then brings the circuit to its state, which the reset rows check.

* supply, and each reference through 10 ohm and its 1 nH bond wire
vdd vdd 0 pwl(0 0 200n {vdd})
vrp vrp 0 pwl(0 0 200n {vrefp})
rrp vrp vrpw 10
lrp vrpw vrefp 1n
vrn vrn 0 pwl(0 0 200n {vrefn})
rrn vrn vrnw 10
lrn vrnw vrefn 1n

* input through 1 kohm a side
vip ip 0 pwl(0 0 200n {vcm + vin/2})
vim im 0 pwl(0 0 200n {vcm - vin/2})
rip ip inp 1k
rim im inn 1k

* clock and logic pins, 50 ohm and 1 ns edges
vclk clk0 0 pulse(0 {vdd} {period/2} 1n 1n {period/2 - 1n} {period})
rclk clk0 clk 50
vrst rst0 0 pwl(0 {vdd} {trelease} {vdd} {trelease + 1n} 0)
rrst rst0 rst 50
vcal cal0 0 {cal * vdd}
rcal cal0 cal 50

* trim code, offset binary
vt0 t00 0 {vdd * (code - 2*floor(code/2))}
rt0 t00 t0 50
vt1 t10 0 {vdd * (floor(code/2) - 2*floor(code/4))}
rt1 t10 t1 50
vt2 t20 0 {vdd * (floor(code/4) - 2*floor(code/8))}
rt2 t20 t2 50
vt3 t30 0 {vdd * (floor(code/8) - 2*floor(code/16))}
rt3 t30 t3 50
vt4 t40 0 {vdd * (floor(code/16) - 2*floor(code/32))}
rt4 t40 t4 50
vt5 t50 0 {vdd * (floor(code/32) - 2*floor(code/64))}
rt5 t50 t5 50

xdut vdd 0 inp inn vrefp vrefn clk rst cal t0 t1 t2 t3 t4 t5 bit modulator

* next-stage load on the bit
cbit bit 0 20f
