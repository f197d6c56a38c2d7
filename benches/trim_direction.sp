ALAMID trim direction, calibration sampling at codes 0 and 63 side by side
.include ../netlist/ota1.sp
.include ../netlist/ota2.sp
.include ../netlist/integrator1.sp
.include ../netlist/integrator2.sp
.include ../netlist/modulator.sp

* A loose truncation tolerance keeps the two modulators near 12 CPU minutes. With the
* default pivot threshold the run stalled at switching edges (timestep too small).
.option method=gear reltol=1e-3 trtol=20 pivrel=1e-2

.param vin=0.2
.param period=500n
.param trelease=5u

* supply, and for each modulator its own references, clock and pins, so the two never
* load each other's source impedances
vdd vdd 0 {vdd}
.subckt stimulus vrefp vrefn inp inn clk rst cal
vrp vrp 0 {vrefp}
rrp vrp vrefp 10
vrn vrn 0 {vrefn}
rrn vrn vrefn 10
vip ip 0 {vcm + vin/2}
vim im 0 {vcm - vin/2}
rip ip inp 1k
rim im inn 1k
vclk clock 0 pulse(0 {vdd} {period/2} 1n 1n {period/2 - 1n} {period})
rclk clock clk 50
vrst reset 0 pwl(0 {vdd} {trelease} {vdd} {trelease + 1n} 0)
rrst reset rst 50
vcal calibrate 0 {vdd}
rcal calibrate cal 50
.ends stimulus

* +0.2 V applied, which calibration sampling must ignore
xstim0 vrefp0 vrefn0 inp0 inn0 clk0 rst0 cal0 stimulus
xstim63 vrefp63 vrefn63 inp63 inn63 clk63 rst63 cal63 stimulus
vhigh high0 0 {vdd}
rhigh high0 high 50
rlow 0 low 50

xbottom vdd 0 inp0 inn0 vrefp0 vrefn0 clk0 rst0 cal0 low low low low low low bit0 modulator
xtop vdd 0 inp63 inn63 vrefp63 vrefn63 clk63 rst63 cal63 high high high high high high bit63 modulator
cbit0 bit0 0 20f
cbit63 bit63 0 20f

.control
set num_threads=1
save bit0 bit63 vdd
tran 20n 133.5u 0 10n

* one bit a clock, read late in phase 1 on a 20 ns grid
let vsup = v(vdd)[0]
set vsup = "$&vsup"
linearize v(bit0) v(bit63)
let ones0 = 0
let ones63 = 0
let k = 0
while k lt 256
  let index = 272 + 25 * k
  if v(bit0)[index] gt $vsup / 2
    let ones0 = ones0 + 1
  end
  if v(bit63)[index] gt $vsup / 2
    let ones63 = ones63 + 1
  end
  let k = k + 1
end
let ones_code0 = ones0
let ones_code63 = ones63
let ones_step = ones63 - ones0
print ones_code0 ones_code63 ones_step
.endc
.end
