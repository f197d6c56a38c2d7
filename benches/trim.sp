First op-amp offset against the trim code, ota1 as wired, both loops closed at dc

.option method=gear reltol=1e-4

.include ota1_dc_fixture.inc

.control
set num_threads=1
save v(sump) v(sumn) v(outp) v(outn) v(vdd) v(vcmo)

* A direct attempt at these operating points never converges, so each goes straight to gmin stepping.
option noopiter

* mid code: the inverting input above the non-inverting one at balance is the offset
* that the modulator sees
op
let vs = v(vdd)
set vs = "$&vs"
let cm_error = abs((v(outp) + v(outn)) / 2 - v(vcmo))
let vmod = v(sumn) - v(sump)
let out_cm = (v(outp) + v(outn)) / 2
set cm_error_mid = "$&cm_error"
set vmod_mid = "$&vmod"
set out_cm_mid = "$&out_cm"

* top code
alter @vt5[dc] = $vs
alter @vt4[dc] = $vs
alter @vt3[dc] = $vs
alter @vt2[dc] = $vs
alter @vt1[dc] = $vs
alter @vt0[dc] = $vs
op
let cm_error = abs((v(outp) + v(outn)) / 2 - v(vcmo))
let vmod = v(sumn) - v(sump)
set cm_error_top = "$&cm_error"
set vmod_top = "$&vmod"

* bottom code
alter @vt5[dc] = 0
alter @vt4[dc] = 0
alter @vt3[dc] = 0
alter @vt2[dc] = 0
alter @vt1[dc] = 0
alter @vt0[dc] = 0
op
let cm_error = abs((v(outp) + v(outn)) / 2 - v(vcmo))
let vmod = v(sumn) - v(sump)
set cm_error_bottom = "$&cm_error"
set vmod_bottom = "$&vmod"

* a code whose outputs left the common mode measured nothing
if $cm_error_mid gt 0.05 or $cm_error_top gt 0.05 or $cm_error_bottom gt 0.05
  echo "output common mode left vcmo, no offset was measured"
  echo "$cm_error_mid $cm_error_top $cm_error_bottom"
  quit 1
end

let range_high_mv = 1000 * ($vmod_top - $vmod_mid)
let range_low_mv = 1000 * ($vmod_mid - $vmod_bottom)
let lsb_mv = 1000 * ($vmod_top - $vmod_bottom) / 63
let offset_mid_mv = 1000 * $vmod_mid

* room left at each end once the offset is trimmed to zero
let spare_high = 1000 * $vmod_top
let spare_low = -1000 * $vmod_bottom
let spare_mv = spare_high
if spare_low lt spare_mv
  let spare_mv = spare_low
end
let out_cm_mv = 1000 * $out_cm_mid
print range_high_mv range_low_mv lsb_mv offset_mid_mv spare_high spare_low spare_mv out_cm_mv
.endc
.end
