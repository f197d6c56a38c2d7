* Narrows the breakpoints of strobe_steps.inc to the strobe of this corner. A short run
* through the first clocks of reset reads when phase 1 crosses half the supply after the
* third rising clock edge (5.7 ns at fast_hot, 6.8 at tt, 9.4 at slow_cold), and the window
* then runs from 0.5 ns before that crossing to 1.75 ns after it, still at 0.25 ns. The bit
* moves 0.4 to 0.6 ns after the crossing, and the fixed window from 4 to 10.5 ns ended
* only 1.1 ns after it at slow_cold.

.control
tran 20n 1.3u 0 10n
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran strobe_crossing when v(xdut.p1)=$&half rise=1 td=1.2u > /dev/null
let strobe_delay = strobe_crossing - 1.25u
if strobe_delay lt 2n or strobe_delay gt 12n
  echo "phase 1 crosses half the supply $&strobe_delay s after the clock edge, outside the strobe breakpoints"
  quit 1
end
let strobe_delay_ns = 1e9 * strobe_delay
echo "strobe_delay_ns = $&strobe_delay_ns"
let k = 0
set window = ""
while k lt 10
  let point = strobe_delay - 0.5n + k * 0.25n
  set window = "$window $&point 0"
  let k = k + 1
end
alter @vstrobe[pwl] = [ 0 0 $window 500n 0 ]
destroy all
.endc
