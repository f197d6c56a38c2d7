* Measurements shared by the ota1 and ota2 decks. The deck around it names the op-amp's
* summing nodes sump and sumn, its gates gatep and gaten, its outputs outp and outn, the
* injection sources vinjp and vinjn, the Cs top plates topp and topn and the reference vcmo,
* and it feeds the first set of output-stage replicas from the op-amp's own bias line.

.include ../../benches/swing_replica.inc

* A current between the summing nodes moves each by the same amount against its 10 Meg tie,
* so a sweep of it walks the differential output across its range at a fixed input common mode.
ishift sumn sump dc 0

* differential drive of the outputs for the feedback factor
iprobe outn outp dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Phase 2 held, operating point. Each output holds its gain between a floor at Vdsat of
* the driver plus Vdsat of its cascode and a ceiling at VDD less Vdsat of the PMOS source,
* taken from the replicas at the op-amp's bias as in the swing benches.
op
let cm_error = (v(outp) + v(outn)) / 2 - v(vcmo)
let floor = abs(@n.xdriver1.nsg13_lv_nmos[vdss]) + abs(@n.xcascode1.nsg13_lv_nmos[vdss])
let ceiling = v(vdd) - abs(@n.xsource1.nsg13_lv_pmos[vdss])
echo "result cm_error $&cm_error"
echo "result range_low $&floor"
echo "result range_high $&ceiling"

* loop gain and op-amp gain, as the loop bench measures them
ac dec 20 10 1g
let loop_db = db(-v(sump, sumn) / v(gatep, gaten))
let gain_db = db(v(outp, outn) / v(gatep, gaten))
let ugf = -1
let gain_low = -1000
meas ac gain_low find gain_db at=10
meas ac ugf when loop_db=0 fall=last
if ugf lt 0
  echo "the loop never reaches unity gain"
  quit 1
end
echo "result ac_gain_db $&gain_low"
echo "result ugf $&ugf"
set ugf_value = "$&ugf"

* Feedback factor at the unity-gain frequency, driven from the outputs. Driven from the
* injection sources, the gate capacitance would carry the injected signal onto the summing
* nodes and read as feedback.
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iprobe[acmag] = 1u
ac lin 1 $ugf_value $ugf_value
let beta = mag(v(sump, sumn) / v(outp, outn))
echo "result beta $&beta"
set beta_value = "$&beta"
alter @iprobe[acmag] = 0
alter @vinjp[acmag] = 0.5
alter @vinjn[acmag] = 0.5

* input-referred differential noise, as in the noise bench
noise v(topp, topn) vinjp dec 10 10 10meg
* the spectrum plot is the one before the integrated noise
setplot previous
let density = inoise_spectrum
wrdata ota{$stage}_noise.txt density

* dc transfer
dc ishift -60n 60n 1n
let vout = v(outp, outn)
let vin = v(gatep, gaten)
wrdata ota{$stage}_dc.txt vout vin

* Slew: the output starts 0.25 V below zero, held by the current between the summing
* nodes, and a step in series with the gates moves it 0.5 V up at 5 ns and back at 124.6 ns.
* The run ends before the clocks leave phase 2 at 244 ns.
let preset = 1
meas dc preset when vout=-0.25
if preset gt 0
  echo "the output never reaches -0.25 V"
  quit 1
end
let half_step = 0.25 * $beta_value
set preset = "$&preset"
set half_step = "$&half_step"
alter ishift = $preset
alter @vinjp[pulse] = [ 0 $half_step 5n 0.2n 0.2n 119.4n 1 ]
alter @vinjn[pulse] = [ 0 -$half_step 5n 0.2n 0.2n 119.4n 1 ]
tran 0.1n 243n
let vstep = v(outp, outn)
wrdata ota{$stage}_tran.txt vstep
let tend = time[length(time) - 1]
echo "result tran_end $&tend"
echo "result done 1"
.endc
