clockgen phases and gaps

vdd vdd 0 {vdd}

* 2 MHz clock, rising at 100 ns
vclk clk_src 0 pulse(0 {vdd} 100n 1n 1n 249n 500n)
rclk clk_src clk 50

* bit flips 40 ns after each clock rise, well after p1 rises
vbit bit_src 0 pulse(0 {vdd} 140n 1n 1n 499n 1000n)
rbit bit_src bit 50

* calibration from the fourth period on, reset held low
vcal cal_src 0 pulse(0 {vdd} 1.85u 1n 1n 10u 20u)
rcal cal_src cal 50
vrst rst_src 0 0
rrst rst_src rst 50

x1 vdd 0 clk rst cal bit p1 p1b p1d p1db p2 p2b p2d p2db fh fhb fl flb si sib sc scb rs rsb clockgen

* switch gates of the integrators and cmfbs
cp1 p1 0 200f
cp1b p1b 0 200f
cp1d p1d 0 200f
cp1db p1db 0 200f
cp2 p2 0 200f
cp2b p2b 0 200f
cp2d p2d 0 200f
cp2db p2db 0 200f
cfh fh 0 200f
cfhb fhb 0 200f
cfl fl 0 200f
cflb flb 0 200f
csi si 0 200f
csib sib 0 200f
csc sc 0 200f
cscb scb 0 200f
crs rs 0 200f
crsb rsb 0 200f

.control
set num_threads=1
save v(vdd) i(vdd) v(p1) v(p2) v(p1d) v(p2d) v(fh) v(fl)
tran 0.2n 2.6u

let half = v(vdd)[0] / 2

* third period, clock rises at 1.1 us and 1.6 us
meas tran gap12 trig v(p1) val=$&half fall=1 td=1.1u targ v(p2) val=$&half rise=1 td=1.1u
meas tran gap21 trig v(p2) val=$&half fall=1 td=1.5u targ v(p1) val=$&half rise=1 td=1.5u
meas tran bp1 trig v(p1) val=$&half fall=1 td=1.1u targ v(p1d) val=$&half fall=1 td=1.1u
meas tran bp2 trig v(p2) val=$&half fall=1 td=1.5u targ v(p2d) val=$&half fall=1 td=1.5u
meas tran late12 trig v(p1d) val=$&half fall=1 td=1.1u targ v(p2) val=$&half rise=1 td=1.1u
meas tran late21 trig v(p2d) val=$&half fall=1 td=1.5u targ v(p1) val=$&half rise=1 td=1.5u
meas tran width1 trig v(p1) val=$&half rise=1 td=1.1u targ v(p1) val=$&half fall=1 td=1.1u
meas tran width2 trig v(p2) val=$&half rise=1 td=1.3u targ v(p2) val=$&half fall=1 td=1.3u

let low = 0.1 * v(vdd)[0]
let high = 0.9 * v(vdd)[0]
meas tran rise1 trig v(p1) val=$&low rise=1 td=1.1u targ v(p1) val=$&high rise=1 td=1.1u
meas tran fall1 trig v(p1) val=$&high fall=1 td=1.1u targ v(p1) val=$&low fall=1 td=1.1u

* fh and fl while p1 is fully on, when bit changes
let inside = v(p1) gt 0.9 * v(vdd)
let fh_glitch = vecmax(v(fh) * inside)
let fl_glitch = vecmax(v(fl) * inside)
meas tran iavg avg i(vdd) from=600n to=2.6u

let gap_ns = min(gap12, gap21) * 1e9
let bp1_ns = bp1 * 1e9
let bp2_ns = bp2 * 1e9
let late_ns = min(late12, late21) * 1e9
let width1_ns = width1 * 1e9
let width2_ns = width2 * 1e9
let edge_ns = max(rise1, fall1) * 1e9
let glitch_mv = max(fh_glitch, fl_glitch) * 1e3
let idd_ua = -iavg * 1e6
echo "gap_ns = $&gap_ns"
echo "bp1_ns = $&bp1_ns"
echo "bp2_ns = $&bp2_ns"
echo "late_ns = $&late_ns"
echo "width1_ns = $&width1_ns"
echo "width2_ns = $&width2_ns"
echo "edge_ns = $&edge_ns"
echo "glitch_mv = $&glitch_mv"
echo "idd_ua = $&idd_ua"
.endc
.end
