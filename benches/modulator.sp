ALAMID modulator, +0.2 V differential input, 256-clock record after reset
.include ../netlist/ota1.sp
.include ../netlist/ota2.sp
.include ../netlist/integrator1.sp
.include ../netlist/integrator2.sp
.include ../netlist/modulator.sp
.include modulator_drive.inc
.include strobe_steps.inc
.include strobe_window.inc

.param vin=0.2
.param cal=0
.param code=32

.control
set num_threads=1
save bit vdd vrp vrn vdd#branch vrp#branch vrn#branch xdut.p1 xdut.vcmo xdut.vcmi
+ xdut.x1p xdut.x1n xdut.x2p xdut.x2n
+ xdut.xint1.sump xdut.xint1.sumn xdut.xint2.sump xdut.xint2.sumn
tran 20n 133.5u 0 10n
rusage all
.endc

.include decisions.inc

.control
* output common modes in the last phase 1 before release
let cm1 = (v(xdut.x1p) + v(xdut.x1n)) / 2 - v(xdut.vcmo)
let cm2 = (v(xdut.x2p) + v(xdut.x2n)) / 2 - v(xdut.vcmo)
meas tran cm1_reset find cm1 at=4.94u > /dev/null
meas tran cm2_reset find cm2 at=4.94u > /dev/null
let cm1_reset_mv = 1e3 * cm1_reset
let cm2_reset_mv = 1e3 * cm2_reset
echo "cm1_reset_mv = $&cm1_reset_mv"
echo "cm2_reset_mv = $&cm2_reset_mv"

* clocks after release until each summing-node common mode stays within 10 mV of vcmi,
* read late in phase 1
let sum1 = (v(xdut.xint1.sump) + v(xdut.xint1.sumn)) / 2 - v(xdut.vcmi)
let sum2 = (v(xdut.xint2.sump) + v(xdut.xint2.sumn)) / 2 - v(xdut.vcmi)
let sum1_clocks = 1
let sum2_clocks = 1
let k = 0
while k lt 256
  let tsample = 5.44u + k * 500n
  meas tran sum1_error find sum1 at=$&tsample > /dev/null
  meas tran sum2_error find sum2 at=$&tsample > /dev/null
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

* power over the record, supply and references
meas tran idd avg vdd#branch from=5.25u to=133.25u > /dev/null
meas tran irp avg vrp#branch from=5.25u to=133.25u > /dev/null
meas tran irn avg vrn#branch from=5.25u to=133.25u > /dev/null
let power_mw = -1e3 * (v(vdd)[length(v(vdd)) - 1] * idd + v(vrp)[length(v(vrp)) - 1] * irp + v(vrn)[length(v(vrn)) - 1] * irn)
echo "power_mw = $&power_mw"

* second op-amp summing-node common mode over the record
meas tran sum2p avg xdut.xint2.sump from=5.25u to=133.25u > /dev/null
meas tran sum2n avg xdut.xint2.sumn from=5.25u to=133.25u > /dev/null
let sum2_cm_mv = 500 * (sum2p + sum2n)
echo "sum2_cm_mv = $&sum2_cm_mv"
.endc
.end
