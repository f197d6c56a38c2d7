* ones, and each decision against x2 at its strobe, over the 256 clocks after release
* (the deck saves bit, vdd, xdut.p1, xdut.x1p, xdut.x1n, xdut.x2p and xdut.x2n); strobes.txt
* takes x1, x2 and the bit at every strobe from the last one in reset on, for the model

.control
let half = v(vdd)[length(v(vdd)) - 1] / 2
let x1 = v(xdut.x1p) - v(xdut.x1n)
let x2 = v(xdut.x2p) - v(xdut.x2n)
let ones = 0
let decision_errors = 0
let x2_min_mv = 1e3
let k = -1
while k lt 256
  let tclock = 5.25u + k * 500n
  let tstrobe = -1
  meas tran tstrobe when v(xdut.p1)=$&half rise=1 td=$&tclock > /dev/null
  if tstrobe lt tclock
    echo "no strobe after $&tclock s"
    quit 1
  end
  meas tran x1_strobe find x1 at=$&tstrobe > /dev/null
  meas tran x2_strobe find x2 at=$&tstrobe > /dev/null
  let tbit = tclock + 190n
  meas tran bit_late find v(bit) at=$&tbit > /dev/null
  let one = bit_late gt half
  echo "$&k $&tstrobe $&x1_strobe $&x2_strobe $&one" >> strobes.txt
  if k ge 0
    let ones = ones + one
    if abs(x2_strobe) ge 1m and (x2_strobe gt 0) ne one
      let decision_errors = decision_errors + 1
      echo "decision at $&tstrobe s against x2 of $&x2_strobe V"
    end
    if abs(x2_strobe) * 1e3 lt x2_min_mv
      let x2_min_mv = abs(x2_strobe) * 1e3
    end
  end
  let k = k + 1
end
let density = ones / 256
echo "ones = $&ones"
echo "density = $&density"
echo "decision_errors = $&decision_errors"
echo "x2_min_mv = $&x2_min_mv"
.endc
