refgen ladder and vcmi kick

* references through their package
vp srcp 0 {vrefp}
rp srcp nodep 10
lp nodep vrefp 1n
vn srcn 0 {vrefn}
rn srcn noden 10
ln noden vrefn 1n
vgnd vss 0 0
vsupply vdd 0 {vdd}

x1 vrefp vrefn vcmo vcmi vss refgen

* 3.6 pF charged to 0.6 V in phase a, dumped onto vcmi in phase b
vcharge charge 0 0.6
xna1 charge pha kick vss sg13_lv_nmos w=10u l=0.13u ng=1 m=1
xpa1 charge phab kick vdd sg13_lv_pmos w=20u l=0.13u ng=1 m=1
xnb1 kick phb vcmi vss sg13_lv_nmos w=10u l=0.13u ng=1 m=1
xpb1 kick phbb vcmi vdd sg13_lv_pmos w=20u l=0.13u ng=1 m=1
ckick kick 0 3.6p

* phases, 500 ns period
vpha drva 0 pulse({vdd} 0 240n 1n 1n 264n 500n)
rpha drva pha 50
vphab drvab 0 pulse(0 {vdd} 240n 1n 1n 264n 500n)
rphab drvab phab 50
vphb drvb 0 pulse(0 {vdd} 255n 1n 1n 234n 500n)
rphb drvb phb 50
vphbb drvbb 0 pulse({vdd} 0 255n 1n 1n 234n 500n)
rphbb drvbb phbb 50

.control
set num_threads=1
save v(vcmi) v(vcmo) i(vp)
tran 0.5n 5u

let vcmi_static = -1
let vcmo_static = -1
let ladder_current = 1
let vcmi_peak = -1
let peak_last = -1
let vcmi_late = -1
meas tran vcmi_static find v(vcmi) at=230n
meas tran vcmo_static find v(vcmo) at=230n
meas tran ladder_current find i(vp) at=230n
meas tran vcmi_peak max v(vcmi) from=250n to=5u
meas tran peak_last max v(vcmi) from=4750n to=4950n
meas tran vcmi_late find v(vcmi) at=4956n

if vcmi_static < 0 or vcmo_static < 0 or ladder_current > 0 or vcmi_peak < 0 or peak_last < 0 or vcmi_late < 0
  echo "refgen bench: a measurement failed"
  quit 1
end

let vcmo_mv = 1000*vcmo_static
let vcmi_mv = 1000*vcmi_static
let ladder_ua = -1e6*ladder_current
let vcmi_kick_mv = 1000*(vcmi_peak - vcmi_static)
let vcmi_residual_mv = 1000*(vcmi_late - vcmi_static)
let vcmi_recovered_pct = 100*(peak_last - vcmi_late)/(peak_last - vcmi_static)
echo "vcmo_mv = $&vcmo_mv"
echo "vcmi_mv = $&vcmi_mv"
echo "ladder_ua = $&ladder_ua"
echo "vcmi_kick_mv = $&vcmi_kick_mv"
echo "vcmi_residual_mv = $&vcmi_residual_mv"
echo "vcmi_recovered_pct = $&vcmi_recovered_pct"
.endc
.end
