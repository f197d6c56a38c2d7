* peaks of x1 and x2 over the record, and the distance of every output from the limits
* where the output devices leave saturation (replica vdsat, averaged over the record)

.control
let x1 = v(xdut.x1p) - v(xdut.x1n)
let x2 = v(xdut.x2p) - v(xdut.x2n)
meas tran x1_high max x1 from=5.25u to=133.5u > /dev/null
meas tran x1_low min x1 from=5.25u to=133.5u > /dev/null
meas tran x2_high max x2 from=5.25u to=133.5u > /dev/null
meas tran x2_low min x2 from=5.25u to=133.5u > /dev/null
let x1_high_mv = 1e3 * x1_high
let x1_low_mv = 1e3 * x1_low
let x2_high_mv = 1e3 * x2_high
let x2_low_mv = 1e3 * x2_low
echo "x1_high_mv = $&x1_high_mv"
echo "x1_low_mv = $&x1_low_mv"
echo "x2_high_mv = $&x2_high_mv"
echo "x2_low_mv = $&x2_low_mv"

* saturation limits of each op-amp output
meas tran source1 avg @n.xsource1.nsg13_lv_pmos[vdss] from=5.25u to=133.5u > /dev/null
meas tran driver1 avg @n.xdriver1.nsg13_lv_nmos[vdss] from=5.25u to=133.5u > /dev/null
meas tran cascode1 avg @n.xcascode1.nsg13_lv_nmos[vdss] from=5.25u to=133.5u > /dev/null
meas tran source2 avg @n.xsource2.nsg13_lv_pmos[vdss] from=5.25u to=133.5u > /dev/null
meas tran driver2 avg @n.xdriver2.nsg13_lv_nmos[vdss] from=5.25u to=133.5u > /dev/null
meas tran cascode2 avg @n.xcascode2.nsg13_lv_nmos[vdss] from=5.25u to=133.5u > /dev/null
let floor1 = abs(driver1) + abs(cascode1)
let ceiling1 = v(vdd)[length(v(vdd)) - 1] - abs(source1)
let floor2 = abs(driver2) + abs(cascode2)
let ceiling2 = v(vdd)[length(v(vdd)) - 1] - abs(source2)
let floor1_mv = 1e3 * floor1
let ceiling1_mv = 1e3 * ceiling1
let floor2_mv = 1e3 * floor2
let ceiling2_mv = 1e3 * ceiling2
echo "floor1_mv = $&floor1_mv"
echo "ceiling1_mv = $&ceiling1_mv"
echo "floor2_mv = $&floor2_mv"
echo "ceiling2_mv = $&ceiling2_mv"

* lowest and highest of either output over the record
let lower1 = v(xdut.x1p) - (x1 gt 0) * x1
let upper1 = v(xdut.x1p) - (x1 lt 0) * x1
let lower2 = v(xdut.x2p) - (x2 gt 0) * x2
let upper2 = v(xdut.x2p) - (x2 lt 0) * x2
meas tran lowest1 min lower1 from=5.25u to=133.5u > /dev/null
meas tran highest1 max upper1 from=5.25u to=133.5u > /dev/null
meas tran lowest2 min lower2 from=5.25u to=133.5u > /dev/null
meas tran highest2 max upper2 from=5.25u to=133.5u > /dev/null
let x1_margin_low_mv = 1e3 * (lowest1 - floor1)
let x1_margin_high_mv = 1e3 * (ceiling1 - highest1)
let x2_margin_low_mv = 1e3 * (lowest2 - floor2)
let x2_margin_high_mv = 1e3 * (ceiling2 - highest2)
echo "x1_margin_low_mv = $&x1_margin_low_mv"
echo "x1_margin_high_mv = $&x1_margin_high_mv"
echo "x2_margin_low_mv = $&x2_margin_low_mv"
echo "x2_margin_high_mv = $&x2_margin_high_mv"
let x1_margin_mv = x1_margin_low_mv
if x1_margin_high_mv lt x1_margin_mv
  let x1_margin_mv = x1_margin_high_mv
end
let x2_margin_mv = x2_margin_low_mv
if x2_margin_high_mv lt x2_margin_mv
  let x2_margin_mv = x2_margin_high_mv
end
echo "x1_margin_mv = $&x1_margin_mv"
echo "x2_margin_mv = $&x2_margin_mv"
.endc
