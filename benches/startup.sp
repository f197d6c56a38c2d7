ALAMID start-up: supply ramp from 0 V with reset held, and the bias from its zero-current state
.include ../netlist/ota1.sp
.include ../netlist/ota2.sp
.include ../netlist/integrator1.sp
.include ../netlist/integrator2.sp
.include ../netlist/modulator.sp

.include strobe_steps.inc

.param period=500n

* supply and references ramp together from 0 V in 10 us, each reference through 10 ohm and 1 nH
vdd vdd 0 pwl(0 0 10u {vdd})
vrp vrp 0 pwl(0 0 10u {vrefp})
rrp vrp vrpw 10
lrp vrpw vrefp 1n
vrn vrn 0 pwl(0 0 10u {vrefn})
rrn vrn vrnw 10
lrn vrnw vrefn 1n

* inputs at the common mode
vin vi 0 pwl(0 0 10u {vcm})
rip vi inp 1k
rim vi inn 1k

* logic pins swing with the supply, 50 ohm and 1 ns edges
vclkunit clku 0 pulse(0 1 {period/2} 1n 1n {period/2 - 1n} {period})
eclk clk0 0 value={v(vdd) * v(clku)}
rclk clk0 clk 50
vrstunit rstu 0 pwl(0 1 12u 1 12.001u 0)
erst rst0 0 value={v(vdd) * v(rstu)}
rrst rst0 rst 50
ehigh high 0 value={v(vdd)}
rt5 high t5 50
rcal 0 cal 50
rt4 0 t4 50
rt3 0 t3 50
rt2 0 t2 50
rt1 0 t1 50
rt0 0 t0 50

xdut vdd 0 inp inn vrefp vrefn clk rst cal t0 t1 t2 t3 t4 t5 bit modulator
cbit bit 0 20f

* a second bias on a steady supply, held in its zero-current state at the start
vdds vdds 0 {vdd}
xbias vdds 0 ob1 ob2 obt bias
xload1 ob1 ob1 vdds vdds sg13_lv_pmos w=20u l=1u ng=4
xload2 ob2 ob2 vdds vdds sg13_lv_pmos w=20u l=1u ng=4
xloadt obt obt vdds vdds sg13_lv_pmos w=4u l=1u
.ic v(xbias.pbias)={vdd} v(xbias.nbias)=0 v(xbias.degen)=0 v(ob1)={vdd} v(ob2)={vdd} v(obt)={vdd}

.control
set num_threads=1
save vdd xbias.degen xdut.xbias.degen xdut.x1p xdut.x1n xdut.x2p xdut.x2n
+ xdut.xint1.sump xdut.xint1.sumn xdut.xint2.sump xdut.xint2.sumn xdut.vcmo xdut.vcmi
* Through the supply ramp phase 1 comes late: at slow_cold it crosses half the supply 11.5 ns
* after the clock edge at 1.0 V and 20 ns at 0.84 V, past the window of strobe_steps.inc,
* where a regeneration stepped over stopped the run at 9.26 us. The window here runs to 24 ns.
alter @vstrobe[pwl] = [ 0 0
+ 4n 0 4.25n 0 4.5n 0 4.75n 0 5n 0 5.25n 0 5.5n 0 5.75n 0 6n 0
+ 6.25n 0 6.5n 0 6.75n 0 7n 0 7.25n 0 7.5n 0 7.75n 0 8n 0 8.25n 0
+ 8.5n 0 8.75n 0 9n 0 9.25n 0 9.5n 0 9.75n 0 10n 0 10.25n 0 10.5n 0
+ 10.75n 0 11n 0 11.25n 0 11.5n 0 11.75n 0 12n 0 12.25n 0 12.5n 0 12.75n 0
+ 13n 0 13.25n 0 13.5n 0 13.75n 0 14n 0 14.25n 0 14.5n 0 14.75n 0 15n 0
+ 15.25n 0 15.5n 0 15.75n 0 16n 0 16.25n 0 16.5n 0 16.75n 0 17n 0 17.25n 0
+ 17.5n 0 17.75n 0 18n 0 18.25n 0 18.5n 0 18.75n 0 19n 0 19.25n 0 19.5n 0
+ 19.75n 0 20n 0 20.25n 0 20.5n 0 20.75n 0 21n 0 21.25n 0 21.5n 0 21.75n 0
+ 22n 0 22.25n 0 22.5n 0 22.75n 0 23n 0 23.25n 0 23.5n 0 23.75n 0 24n 0
+ 500n 0 ]
tran 20n 34u 0 10n
rusage all

* output common modes in the last phase 1 before release
let cm1_reset = (v(xdut.x1p) + v(xdut.x1n)) / 2 - v(xdut.vcmo)
let cm2_reset = (v(xdut.x2p) + v(xdut.x2n)) / 2 - v(xdut.vcmo)
meas tran cm1_late find cm1_reset at=11.94u > /dev/null
meas tran cm2_late find cm2_reset at=11.94u > /dev/null
let cm1_reset_mv = 1e3 * cm1_late
let cm2_reset_mv = 1e3 * cm2_late
echo "cm1_reset_mv = $&cm1_reset_mv"
echo "cm2_reset_mv = $&cm2_reset_mv"

* clocks after release until each summing-node common mode stays within 10 mV of vcmi,
* read late in phase 1
let sum1_vcmi = (v(xdut.xint1.sump) + v(xdut.xint1.sumn)) / 2 - v(xdut.vcmi)
let sum2_vcmi = (v(xdut.xint2.sump) + v(xdut.xint2.sumn)) / 2 - v(xdut.vcmi)
let sum1_clocks = 1
let sum2_clocks = 1
let k = 0
while k lt 43
  let tsample = 12.44u + k * 500n
  meas tran sum1_error find sum1_vcmi at=$&tsample > /dev/null
  meas tran sum2_error find sum2_vcmi at=$&tsample > /dev/null
  if abs(sum1_error) gt 10m
    let sum1_clocks = k + 2
  end
  if abs(sum2_error) gt 10m
    let sum2_clocks = k + 2
  end
  let k = k + 1
end
echo "sum1_clocks = $&sum1_clocks"
echo "sum2_clocks = $&sum2_clocks"

* every quantity read once a clock, late in phase 1, where the outputs are held
let bias = v(xdut.xbias.degen)
let cm1 = (v(xdut.x1p) + v(xdut.x1n)) / 2
let cm2 = (v(xdut.x2p) + v(xdut.x2n)) / 2
let sum1 = (v(xdut.xint1.sump) + v(xdut.xint1.sumn)) / 2
let sum2 = (v(xdut.xint2.sump) + v(xdut.xint2.sumn)) / 2
let steady = v(xbias.degen)
linearize bias cm1 cm2 sum1 sum2 steady
let clocks = 67
let bias_s = vector(67)
let cm1_s = vector(67)
let cm2_s = vector(67)
let sum1_s = vector(67)
let sum2_s = vector(67)
let tsample = 440n + 500n * vector(67)
let k = 0
while k lt clocks
  let index = 22 + 25 * k
  let bias_s[k] = bias[index]
  let cm1_s[k] = cm1[index]
  let cm2_s[k] = cm2[index]
  let sum1_s[k] = sum1[index]
  let sum2_s[k] = sum2[index]
  let k = k + 1
end

* the steady-supply bias must leave its zero-current state within 2 us; the loop also grows
* out of that state from leakage alone, only slower, so a time limit is what tells a dead
* start-up device
let last = 66
let bias_end = bias_s[last]
let steady_end = steady[22 + 25 * 66]
let steady_error = abs(steady / steady_end - 1)
let steady_settle = -1
meas tran steady_settle when steady_error=0.05 cross=last
let bias_starts = 0
if steady_settle gt 0 and steady_settle lt 2u
  let bias_starts = 1
end
let steady_settle_us = steady_settle * 1e6
print steady_settle_us
echo "bias_starts = $&bias_starts"
if bias_starts lt 1
  echo "bias on a steady supply stayed in its zero-current state"
  quit 1
end

* last clock at which anything is out of its band: 5 % for the bias, 20 mV for the common modes
let e = abs(bias_s / bias_end - 1) / 0.05
let e = e + (abs(cm1_s - cm1_s[last]) / 0.02 gt e) * (abs(cm1_s - cm1_s[last]) / 0.02 - e)
let e = e + (abs(cm2_s - cm2_s[last]) / 0.02 gt e) * (abs(cm2_s - cm2_s[last]) / 0.02 - e)
let e = e + (abs(sum1_s - sum1_s[last]) / 0.02 gt e) * (abs(sum1_s - sum1_s[last]) / 0.02 - e)
let e = e + (abs(sum2_s - sum2_s[last]) / 0.02 gt e) * (abs(sum2_s - sum2_s[last]) / 0.02 - e)
let k = 0
let t_settled = tsample[0]
while k lt clocks
  if e[k] gt 1
    let t_settled = tsample[k] + 500n
  end
  let k = k + 1
end
let settle_us = (t_settled - 10u) * 1e6
let cm1_mv = 1000 * cm1_s[last]
let cm2_mv = 1000 * cm2_s[last]
let sum1_mv = 1000 * sum1_s[last]
let sum2_mv = 1000 * sum2_s[last]
print settle_us cm1_mv cm2_mv sum1_mv sum2_mv
.endc
.end
