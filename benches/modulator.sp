ALAMID modulator, +0.2 V differential input, 256-clock record after reset
.include ../netlist/ota1.sp
.include ../netlist/ota2.sp
.include ../netlist/integrator1.sp
.include ../netlist/integrator2.sp
.include ../netlist/modulator.sp

* A loose truncation tolerance keeps the 266 clocks near 6 CPU minutes. With the default
* pivot threshold the run stalled at switching edges (timestep too small).
.option method=gear reltol=1e-3 trtol=20 pivrel=1e-2

.param vin=0.2
.param period=500n
.param trelease=5u

* Supply, and references through 10 ohm. The 1 nH bond wire is left out, because ngspice
* stalled near it and a run with it counted 7 ones more, which is not yet understood.
vdd vdd 0 {vdd}
vrp vrp 0 {vrefp}
rrp vrp vrefp 10
vrn vrn 0 {vrefn}
rrn vrn vrefn 10

* input through the source impedance
vip ip 0 {vcm + vin/2}
vim im 0 {vcm - vin/2}
rip ip inp 1k
rim im inn 1k

* clock and logic pins, 50 ohm and 1 ns edges
vclk clk0 0 pulse(0 {vdd} {period/2} 1n 1n {period/2 - 1n} {period})
rclk clk0 clk 50
vrst rst0 0 pwl(0 {vdd} {trelease} {vdd} {trelease + 1n} 0)
rrst rst0 rst 50
vcal cal0 0 0
rcal cal0 cal 50
vt5 t50 0 {vdd}
rt5 t50 t5 50
vt4 t40 0 0
rt4 t40 t4 50
vt3 t30 0 0
rt3 t30 t3 50
vt2 t20 0 0
rt2 t20 t2 50
vt1 t10 0 0
rt1 t10 t1 50
vt0 t00 0 0
rt0 t00 t0 50

xdut vdd 0 inp inn vrefp vrefn clk rst cal t0 t1 t2 t3 t4 t5 bit modulator

* next-stage load on the bit
cbit bit 0 20f

.control
set num_threads=1
save bit vdd vrp vrn vdd#branch vrp#branch vrn#branch xdut.xint2.sump xdut.xint2.sumn
tran 20n 133.5u 0 10n

* one bit a clock, read late in phase 1 on a 20 ns grid
let vsup = v(vdd)[0]
set vsup = "$&vsup"
linearize v(bit)
let first = 272
let ones = 0
let k = 0
while k lt 256
  let index = first + 25 * k
  if v(bit)[index] gt $vsup / 2
    let ones = ones + 1
  end
  let k = k + 1
end
let density = ones / 256
set ones = "$&ones"
set density = "$&density"
setplot tran1
echo "ones = $ones"
echo "density = $density"

* power over the record, supply and references
meas tran idd avg vdd#branch from=5.25u to=133.25u
meas tran irp avg vrp#branch from=5.25u to=133.25u
meas tran irn avg vrn#branch from=5.25u to=133.25u
let power_mw = -1e3 * ($vsup * idd + v(vrp)[0] * irp + v(vrn)[0] * irn)
echo "power_mw = $&power_mw"

* summing-node common mode of the second op-amp
meas tran sum2p avg xdut.xint2.sump from=5.25u to=133.25u
meas tran sum2n avg xdut.xint2.sumn from=5.25u to=133.25u
let sum2_cm_mv = 500*(sum2p + sum2n)
echo "sum2_cm_mv = $&sum2_cm_mv"
.endc
.end
