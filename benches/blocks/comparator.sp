comparator decision time at 1 mV

vdd vdd 0 {vdd}

* strobe, rising at 100 ns and every 500 ns after
vclk clk_src 0 pulse(0 {vdd} 100n 1n 1n 249n 500n)
rclk clk_src clk 50

* 1 mV input whose sign flips in every reset phase, starting negative
vcm cm 0 0.6
vdiff diff 0 pulse(-1m 1m 350n 1n 1n 499n 1000n)
einp inp_src cm diff 0 0.5
einn inn_src cm diff 0 -0.5
rinp inp_src inp 1k
rinn inn_src inn 1k

x1 vdd 0 inp inn clk q qb comparator

* bit input of clockgen and the output pin
cq q 0 10f
cqb qb 0 10f

.control
set num_threads=1
save v(clk) v(q) v(qb) v(vdd) i(vdd) v(inp) v(inp_src)
tran 20p 4.6u

let half = v(vdd)[0] / 2
let high = 0.9 * v(vdd)[0]
let low = 0.1 * v(vdd)[0]
let worst = 0
let errors = 0
let cycle = 1
while cycle le 8
  let edge = cycle + 1
  let tstrobe = -1
  meas tran tstrobe when v(clk)=$&half rise=$&edge
  let tsettle = -1
  let tsample = tstrobe + 240n
  let qsample = -1
  if cycle % 2 = 1
    meas tran tsettle when v(q)=$&high rise=1 td=$&tstrobe
  else
    meas tran tsettle when v(q)=$&low fall=1 td=$&tstrobe
  end
  meas tran qsample find v(q) at=$&tsample
  let expected = cycle % 2
  if tstrobe lt 0 or tsettle lt tstrobe or tsettle gt tsample
    let errors = errors + 1
  else
    let decision = qsample gt half
    if decision ne expected
      let errors = errors + 1
    end
    if tsettle - tstrobe gt worst
      let worst = tsettle - tstrobe
    end
  end
  let cycle = cycle + 1
end

* kickback through the 1 kOhm source
let kick = vecmax(abs(v(inp) - v(inp_src))) * 1e3

meas tran iavg avg i(vdd) from=600n to=4.6u
let resolve = worst * 1e9
let idd = -iavg * 1e6
echo "resolve_ns = $&resolve"
echo "errors = $&errors"
echo "kickback_mv = $&kick"
echo "idd_ua = $&idd"
.endc
.end
