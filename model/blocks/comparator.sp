.param vtest=0

vdd vdd 0 {vdd}

* one strobe at 10 ns, read before the reset phase at 110 ns
vclk clk_src 0 pulse(0 {vdd} 10n 1n 1n 99n 200n)
rclk clk_src clk 50

* x2 common mode is vcmo, fed through the source impedance
vinp inp_src 0 {vcm + vtest / 2}
vinn inn_src 0 {vcm - vtest / 2}
rinp inp_src inp 1k
rinn inn_src inn 1k

x1 vdd 0 inp inn clk q qb comparator
cq q 0 10f
cqb qb 0 10f

.control
set num_threads=1
save v(q) v(vdd)

* Each tran opens a new plot, so the search state lives in shell variables.
* decisions at both ends first, so an offset outside the window fails
alterparam vtest = -40m
reset
tran 20p 100n
let half = v(vdd)[0] / 2
set half = "$&half"
let qlow = v(q)[length(v(q)) - 1]
set qlow = "$&qlow"
alterparam vtest = 40m
reset
tran 20p 100n
let qhigh = v(q)[length(v(q)) - 1]
if $qlow gt $half or qhigh lt $half
  echo "no decision change between -40 and +40 mV"
  quit 1
end

* bisection, 10 steps to 0.08 mV
set low = -40m
set high = 40m
set step = 0
while $step lt 10
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alterparam vtest = $middle
  reset
  tran 20p 100n
  if v(q)[length(v(q)) - 1] gt $half
    set high = $middle
  else
    set low = $middle
  end
  let next = $step + 1
  set step = "$&next"
end

* Reported as the voltage added to the input, the trip point with its sign changed, so that
* a positive value gives more ones as in the offset table.
let offset = -($low + $high) / 2
echo "result offset $&offset"
echo "result done 1"
.endc
