ota1 loop with its cmfb, bias and integrator load

vsup vdd 0 {vdd}
vsupb vddb 0 {vdd}

xbias vddb 0 ib1 ib2 ibt bias
vib2 vddb ib2 0
vibt vddb ibt 0

xota vdd 0 gatep gaten outp outn ctlgate cmref ib1 x1p x1n ota
xcmfb vdd 0 outp outn ctl cmref vcmo p1 p1b p2 p2b rs rsb cmfb

* trim dac at mid code
itrimp vddb x1p 2.2u
itrimn vddb x1n 2.2u

* references
vcmosrc vcmos 0 {vcm}
rcmo vcmos vcmol 10
lcmo vcmol vcmo 1n
vcmisrc vcmis 0 {vcm / 2}
rcmi vcmis vcmil 10
lcmi vcmil vcmi 1n
vrefnsrc vrefns 0 {vrefn}
rrefn vrefns vrefnl 10
lrefn vrefnl vrefn 1n

* clocks start in phase 2 so that .op and .ac hold it
vp1 p1s 0 pulse(0 {vdd} 249n 1n 1n 244n 500n)
vp1b p1bs 0 pulse({vdd} 0 249n 1n 1n 244n 500n)
vp2 p2s 0 pulse({vdd} 0 244n 1n 1n 254n 500n)
vp2b p2bs 0 pulse(0 {vdd} 244n 1n 1n 254n 500n)
vrs rss 0 0
vrsb rsbs 0 {vdd}
rp1 p1s p1 50
rp1b p1bs p1b 50
rp2 p2s p2 50
rp2b p2bs p2b 50
rrs rss rs 50
rrsb rsbs rsb 50

* integrator 1 in phase 2
xci1p sump outn cap_cmim w=56.5u l=56.5u
xci1n sumn outp cap_cmim w=56.5u l=56.5u
xcs1p sump vrefn cap_cmim w=28.23u l=28.23u
xcs1n sumn vrefn cap_cmim w=28.23u l=28.23u
xcs2p outp vcmi cap_cmim w=19.95u l=19.95u
xcs2n outn vcmi cap_cmim w=19.95u l=19.95u
cwirep outp 0 50f
cwiren outn 0 50f

* loop breaks at the input gates and at the cmctl gate
vinjp gatep sump dc 0 ac 0.5
vinjn gaten sumn dc 0 ac 0.5 180
vinjc ctlgate ctl dc 0 ac 0

* The summing nodes see only capacitors and gates. They are held near vcmi through 1 Meg
* while the clocked transient settles, then through 1 T from their settled voltages.
rholdp sump holdp 1meg
rholdn sumn holdn 1meg
rholdc ctl holdc 1t
vholdp holdp 0 {vcm / 2}
vholdn holdn 0 {vcm / 2}
vholdc holdc 0 0.35

.control
set num_threads=1
save v(sump) v(sumn) v(ctl) v(outp) v(outn) i(vsup)
tran 1n 20.24u 0 2n

* settled phase 2
meas tran sum_settled find v(sump) at=20.24u
meas tran sumn_settled find v(sumn) at=20.24u
meas tran ctl_settled find v(ctl) at=20.24u
meas tran outp_settled find v(outp) at=20.24u
meas tran outn_settled find v(outn) at=20.24u
meas tran idd_avg avg i(vsup) from=19.74u to=20.24u
setplot const
let target_sum = tran1.sum_settled
let target_sumn = tran1.sumn_settled
let target_cm = (tran1.outp_settled + tran1.outn_settled) / 2
let vsum_mv = tran1.sum_settled * 1000
let vctl_mv = tran1.ctl_settled * 1000
let vocm_mv = target_cm * 1000
let idd_ua = -tran1.idd_avg * 1e6

* hold phase 2 at the settled voltages
alter @rholdp[resistance] = 1e12
alter @rholdn[resistance] = 1e12
alter @vholdp[dc] = $&target_sum
alter @vholdn[dc] = $&target_sumn
alter @vholdc[dc] = $&tran1.ctl_settled
op
let hold_sump = target_sum + target_sum - v(sump)
let hold_sumn = target_sumn + target_sumn - v(sumn)
alter @vholdp[dc] = $&hold_sump
alter @vholdn[dc] = $&hold_sumn

* The cm loop is open at dc, so cmctl is bisected until the output common mode matches
* the transient. Output common mode falls as cmctl rises.
let low = tran1.ctl_settled - 0.03
let high = tran1.ctl_settled + 0.03
repeat 36
  let middle = (low + high) / 2
  alter @vholdc[dc] = $&middle
  op
  if (v(outp) + v(outn)) / 2 > target_cm
    let const.low = middle
  else
    let const.high = middle
  end
end
print v(sump) v(sumn) v(ctl) v(outp) v(outn) v(x1p) v(x1n) v(cmref)
let headroom_p = @n.xota.xm14.nsg13_lv_nmos[vds] - @n.xota.xm14.nsg13_lv_nmos[vdss]
let headroom_n = @n.xota.xm15.nsg13_lv_nmos[vds] - @n.xota.xm15.nsg13_lv_nmos[vdss]
let const.headroom_mv = 1000 * min(headroom_p, headroom_n)
let const.gm_in_us = 1e6 * @n.xota.xm10.nsg13_lv_pmos[gm]
let const.gm_driver_us = 1e6 * @n.xota.xm17.nsg13_lv_nmos[gm]
print @n.xota.xm14.nsg13_lv_nmos[vds] @n.xota.xm14.nsg13_lv_nmos[vdss] @n.xota.xm17.nsg13_lv_nmos[ids] @n.xota.xm20.nsg13_lv_nmos[gds] v(xota.vrz) v(xota.rzrep)

* differential loop
ac dec 40 1 2g
let loop = -v(sump, sumn) / v(gatep, gaten)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
let gain = db(v(outp, outn) / v(gatep, gaten))
let ugf = -1
let phase_at_ugf = -1000
let gain_low = -1000
meas ac ugf when loop_db=0 fall=1
meas ac phase_at_ugf find loop_phase at=ugf
meas ac gain_low find gain at=10
if ugf < 0 or phase_at_ugf < -999 or gain_low < -999
  echo "differential loop measure failed"
  quit 1
end
let const.dc_gain_db = gain_low
let const.ugf_mhz = ugf / 1e6
let const.pm_deg = 180 + phase_at_ugf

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
meas ac ugf when loop_db=0 fall=1
meas ac phase_at_ugf find loop_phase at=ugf
if ugf < 0 or phase_at_ugf < -999
  echo "common-mode loop measure failed"
  quit 1
end
let const.cm_ugf_mhz = ugf / 1e6
let const.cm_pm_deg = 180 + phase_at_ugf

setplot const
print dc_gain_db pm_deg cm_pm_deg ugf_mhz cm_ugf_mhz headroom_mv vsum_mv vctl_mv vocm_mv idd_ua gm_in_us gm_driver_us
.endc
.end
