bias reference start-up and output currents

* x1 starts from its zero-current state on a steady supply, x2 from a 10 us supply ramp
vsup1 vdd1 0 {vdd}
vsup2 vdd2 0 pwl(0 0 10u {vdd})
vload1 vddl1 0 {vdd}
vload2 vddl2 0 {vdd}

x1 vdd1 0 ib1 ib2 ibt bias
x2 vdd2 0 rb1 rb2 rbt bias

* consumers: the op-amp bias diodes and the trim dac input
vm1 ib1 d1 0
vm2 ib2 d2 0
vm3 ibt d3 0
xd1 d1 d1 vddl1 vddl1 sg13_lv_pmos w=20u l=1u
xd2 d2 d2 vddl1 vddl1 sg13_lv_pmos w=20u l=1u
xd3 d3 d3 vddl1 vddl1 sg13_lv_pmos w=4u l=1u
vr1 rb1 e1 0
vr2 rb2 e2 0
vr3 rbt e3 0
xe1 e1 e1 vddl2 vddl2 sg13_lv_pmos w=20u l=1u
xe2 e2 e2 vddl2 vddl2 sg13_lv_pmos w=20u l=1u
xe3 e3 e3 vddl2 vddl2 sg13_lv_pmos w=4u l=1u

.ic v(x1.pbias)={vdd} v(x1.nbias)=0 v(x1.degen)=0

* Gear: under the trapezoidal rule the kick left a charge current in the output diodes
* that never decayed, and x1 read 8.84 uA instead of 9.77 uA until the next breakpoint.
.option method=gear

.control
set num_threads=1
save i(vm1) i(vm2) i(vm3) i(vr1) i(vr2) i(vr3) i(vsup1) v(x1.start) v(x2.start)
tran 10n 40u

let out1 = -i(vm1)
let out2 = -i(vm2)
let outt = -i(vm3)
let ramp1 = -i(vr1)

meas tran ib1_final avg out1 from=35u to=40u
meas tran ib2_final avg out2 from=35u to=40u
meas tran ibt_final avg outt from=35u to=40u
meas tran rb1_final avg ramp1 from=35u to=40u
meas tran idd_final avg i(vsup1) from=35u to=40u
meas tran start_final avg v(x1.start) from=35u to=40u
if ib1_final < 1e-6
  echo "bias x1 never started"
  quit 1
end
if rb1_final < 1e-6
  echo "bias x2 never started"
  quit 1
end

* settling is the last time either output is outside 5 % of its own final value
let error1 = abs(out1 / ib1_final - 1)
let error2 = abs(ramp1 / rb1_final - 1)
meas tran settle1 when error1=0.05 cross=last
meas tran settle2 when error2=0.05 cross=last
if settle1 < 0 or settle2 < 0
  echo "settle measure failed"
  quit 1
end

let ib1_ua = ib1_final * 1e6
let ib2_ua = ib2_final * 1e6
let ibt_ua = ibt_final * 1e6
let ramp_ib1_ua = rb1_final * 1e6
let idd_ua = -idd_final * 1e6
let settle_us = settle1 * 1e6
let ramp_settle_us = settle2 * 1e6
print ib1_ua ib2_ua ibt_ua ramp_ib1_ua idd_ua settle_us ramp_settle_us start_final
.endc
.end
