First op-amp dc point of the trim benches against the clocked circuit

.option method=gear reltol=1e-4

.include ../benches/ota1_dc_fixture.inc

* The control-node tie of the fixture is replaced by one that holds for the operating point only,
* so that the switched-capacitor cmfb alone sets the node in the record. A wrong dc point then
* shows as drift.
btiehold xota1.cmctl 0 i = {(v(xota1.cmctl) - v(tiec)) / 10meg * (time > 0 ? 0 : 1)}

.control
set num_threads=1
save v(sump) v(sumn) v(outp) v(outn) v(vcmo) v(xota1.cmctl) v(xota1.cmref)

* dc point, as the trim and calibration benches take it
alter rtiec = 1e12
op
let ctl_dc = v(xota1.cmctl)
let cm_dc = (v(outp) + v(outn)) / 2
let vmod_dc = v(sumn) - v(sump)
set ctl_dc = "$&ctl_dc"
set cm_dc = "$&cm_dc"
set vmod_dc = "$&vmod_dc"

tran 1n 40.24u 0 2n
wrdata trim_settled.txt v(xota1.cmctl) v(outp) v(outn) v(sump) v(sumn)

* end of phase 2, early and late in the record
foreach at 5.24u 10.24u 20.24u 40.24u
  meas tran ctl_at find v(xota1.cmctl) at=$at
  meas tran outp_at find v(outp) at=$at
  meas tran outn_at find v(outn) at=$at
  meas tran sump_at find v(sump) at=$at
  meas tran sumn_at find v(sumn) at=$at
  let ctl_shift = 1000 * (ctl_at - $ctl_dc)
  let cm_shift = 1000 * ((outp_at + outn_at) / 2 - $cm_dc)
  let offset_shift = 1000 * (sumn_at - sump_at - $vmod_dc)
  echo "at $at: ctl_shift_mv $&ctl_shift cm_shift_mv $&cm_shift offset_shift_mv $&offset_shift"
end
let ctl_shift_mv = 1000 * (ctl_at - $ctl_dc)
let cm_shift_mv = 1000 * ((outp_at + outn_at) / 2 - $cm_dc)
let offset_shift_mv = 1000 * (sumn_at - sump_at - $vmod_dc)
let cm_dc_mv = 1000 * $cm_dc
let ctl_dc_mv = 1000 * $ctl_dc
let offset_dc_mv = 1000 * $vmod_dc
print ctl_dc_mv cm_dc_mv offset_dc_mv ctl_shift_mv cm_shift_mv offset_shift_mv
.endc
.end
