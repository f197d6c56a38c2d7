* Loop measurement shared by ota1_loop and ota2_loop. The deck around it names the op-amp xota,
* its cmfb xcmfb, the summing nodes sump and sumn, the first-stage outputs x1p and x1n, the control
* node ctl and the injection sources vinjp, vinjn and vinjc.

* Device figures come from copies of the cell's devices placed here and driven to the voltages
* of the nets the cell labels, because extraction renumbers the devices inside the cell.

* copies of M14 and M15, the first-stage loads
eloadg loadg 0 xota.nload 0 1
eloadp loadp 0 x1p 0 1
eloadn loadn 0 x1n 0 1
xloadp loadp loadg 0 0 sg13_lv_nmos w=40u l=2u ng=4
xloadn loadn loadg 0 0 sg13_lv_nmos w=40u l=2u ng=4

* copies of M17 and M19, the drivers
edrivep drivep 0 xota.dp 0 1
edriven driven 0 xota.dn 0 1
xdrivep drivep loadp 0 0 sg13_lv_nmos w=12u l=0.5u ng=8
xdriven driven loadn 0 0 sg13_lv_nmos w=12u l=0.5u ng=8

* copy of M20, the p-side nulling device
erzdrain rzdrain 0 xota.zp 0 1
erzgate rzgate 0 xota.vrz 0 1
xrz rzdrain rzgate loadp 0 sg13_lv_nmos w=19.2u l=2u ng=8

.control
set num_threads=1
save v(sump) v(sumn) v(ctl) v(outp) v(outn) v(gatep) v(gaten) v(ctlgate) v(vcmo) v(x1p) v(x1n) v(xota.dp) v(xota.dn) i(vsup)
tran 1n 20.24u 0 2n

* settled phase 2
meas tran sum_p find v(sump) at=20.24u
meas tran sum_n find v(sumn) at=20.24u
meas tran ctl_tran find v(ctl) at=20.24u
meas tran out_p find v(outp) at=20.24u
meas tran out_n find v(outn) at=20.24u
meas tran vcmo_tran find v(vcmo) at=20.24u
meas tran idd_avg avg i(vsup) from=19.74u to=20.24u
let sum_tran = (sum_p + sum_n) / 2
let cm_tran = (out_p + out_n) / 2
set sum_tran = "$&sum_tran"
set ctl_tran = "$&ctl_tran"
set cm_tran = "$&cm_tran"
let cm_error = 1000 * (cm_tran - vcmo_tran)
set cm_error = "$&cm_error"
set idd_avg = "$&idd_avg"

* phase 2 held, operating point
op
let sum_op = (v(sump) + v(sumn)) / 2
let cm_op = (v(outp) + v(outn)) / 2
let sum_shift = 1000 * abs(sum_op - $sum_tran)
let cm_shift = 1000 * abs(cm_op - $cm_tran)
let ctl_shift = 1000 * abs(v(ctl) - $ctl_tran)
let op_shift = sum_shift
if cm_shift gt op_shift
  let op_shift = cm_shift
end
if ctl_shift gt op_shift
  let op_shift = ctl_shift
end
set op_shift = "$&op_shift"
let headroom_p = v(x1p) - @n.xloadp.nsg13_lv_nmos[vdss]
let headroom_n = v(x1n) - @n.xloadn.nsg13_lv_nmos[vdss]
let headroom = 1000 * min(headroom_p, headroom_n)
set headroom = "$&headroom"
let drive_p = v(xota.dp) - @n.xdrivep.nsg13_lv_nmos[vdss]
let drive_n = v(xota.dn) - @n.xdriven.nsg13_lv_nmos[vdss]
let drive = 1000 * min(drive_p, drive_n)
set drive = "$&drive"

* ron of the nulling device times gm of the driver, both at the operating point
let rz_gm_op = @n.xdrivep.nsg13_lv_nmos[gm] / @n.xrz.nsg13_lv_nmos[gds]
set rz_gm_op = "$&rz_gm_op"
let out_diff = v(outp) - v(outn)
set out_diff = "$&out_diff"

* differential loop
ac dec 40 1 2g
let loop = -v(sump, sumn) / v(gatep, gaten)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
let gain = db(v(outp, outn) / v(gatep, gaten))
set wr_singlescale
wrdata loop.dat loop_db loop_phase
let ugf = -1
let phase_at_ugf = -1000
let gain_low = -1000
meas ac gain_low find gain at=10
if gain_low lt -999
  echo "open-loop gain measure failed"
  quit 1
end
let dc_gain_db = gain_low
print dc_gain_db
meas ac ugf when loop_db=0 fall=last
if ugf lt 0
  echo "the differential loop never reaches unity gain, no phase margin"
  quit 0
end
meas ac phase_at_ugf find loop_phase at=ugf
let pm = 180 + phase_at_ugf
while pm gt 180
  let pm = pm - 360
end
while pm lt -180
  let pm = pm + 360
end
set ugf = "$&ugf"
set pm = "$&pm"

* common-mode loop
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @vinjc[acmag] = 1
ac dec 40 1 2g
let loop = -v(ctl) / v(ctlgate)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
let ugf = -1
let phase_at_ugf = -1000
meas ac ugf when loop_db=0 fall=last
meas ac phase_at_ugf find loop_phase at=ugf
if ugf lt 0 or phase_at_ugf lt -999
  echo "common-mode loop measure failed"
  quit 1
end
let cm_pm = 180 + phase_at_ugf
while cm_pm gt 180
  let cm_pm = cm_pm - 360
end
while cm_pm lt -180
  let cm_pm = cm_pm + 360
end

let pm_deg = $pm
let cm_pm_deg = cm_pm
let ugf_mhz = $ugf / 1e6
let cm_ugf_mhz = ugf / 1e6
let headroom_mv = $headroom
let driver_headroom_mv = $drive
let cm_error_mv = $cm_error
let rz_gm = $rz_gm_op
let vsum_mv = 1000 * $sum_tran
let vctl_mv = 1000 * $ctl_tran
let vocm_mv = 1000 * $cm_tran
let vodiff_mv = 1000 * $out_diff
let idd_ua = -1e6 * $idd_avg
let op_shift_mv = $op_shift
print pm_deg cm_pm_deg ugf_mhz cm_ugf_mhz headroom_mv driver_headroom_mv cm_error_mv rz_gm vsum_mv vctl_mv vocm_mv vodiff_mv op_shift_mv idd_ua
.endc
