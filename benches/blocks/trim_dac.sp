trim dac code sweep

vsupply vdd 0 {vdd}
vgnd vss 0 0

* references and the common-mode ladder
vp srcp 0 {vrefp}
rp srcp nodep 10
lp nodep vrefp 1n
vn srcn 0 {vrefn}
rn srcn noden 10
ln noden vrefn 1n
xref vrefp vrefn vcmo vcmi vss refgen

* bias cell sink
ibias ibias vss 2u

* first-stage outputs of the op-amp
via ia 0 0.35
vib ib 0 0.35

* trimcm, the op-amp's diode that sinks the common-mode copy
vicm icm 0 0.36

* code pins, bit i of the swept code
vcode code 0 0
bt0 st0 0 v = v(vdd)*(floor(v(code)/1+0.01) - 2*floor(v(code)/2+0.01))
rt0 st0 t0 50
bt1 st1 0 v = v(vdd)*(floor(v(code)/2+0.01) - 2*floor(v(code)/4+0.01))
rt1 st1 t1 50
bt2 st2 0 v = v(vdd)*(floor(v(code)/4+0.01) - 2*floor(v(code)/8+0.01))
rt2 st2 t2 50
bt3 st3 0 v = v(vdd)*(floor(v(code)/8+0.01) - 2*floor(v(code)/16+0.01))
rt3 st3 t3 50
bt4 st4 0 v = v(vdd)*(floor(v(code)/16+0.01) - 2*floor(v(code)/32+0.01))
rt4 st4 t4 50
bt5 st5 0 v = v(vdd)*(floor(v(code)/32+0.01) - 2*floor(v(code)/64+0.01))
rt5 st5 t5 50

x1 vdd vss t0 t1 t2 t3 t4 t5 ia ib vcmi ibias icm trim_dac

.control
set num_threads=1
save i(via) i(vib) i(vicm) i(vsupply)
dc vcode 0 63 1
let idiff = i(via) - i(vib)
let isupply = -i(vsupply)

let iu = (idiff[63] - idiff[0])/126
let steps = idiff[1,63] - idiff[0,62]
let dnl = abs(steps/(2*iu) - 1)
let iu_na = 1e9*iu
let idiff_0_na = 1e9*idiff[0]
let idiff_32_na = 1e9*idiff[32]
let idiff_63_na = 1e9*idiff[63]
let dnl_lsb = vecmax(dnl)
let supply_ua = 1e6*vecmax(isupply)
let icm_units = mean(i(vicm))/iu
echo "iu_na = $&iu_na"
echo "idiff_0_na = $&idiff_0_na"
echo "idiff_32_na = $&idiff_32_na"
echo "idiff_63_na = $&idiff_63_na"
echo "dnl_lsb = $&dnl_lsb"
echo "supply_ua = $&supply_ua"
echo "icm_units = $&icm_units"
.endc
.end
