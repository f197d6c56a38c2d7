tgate on-resistance

vdd vdd 0 {vdd}
ven en_src 0 {vdd}
venb enb_src 0 0
ren en_src en 50
renb enb_src enb 50

* both sides follow vsw, b sits 10 mV lower
vsw a 0 0.6
efollow b_src 0 a 0 1

* reference switch size
vstep1 b_src b1_src 10m
vmeas1 b1_src b1 0
x1 a b1 en enb vdd 0 tgate wn=2u wp=4u

* wide switch for mid-rail nodes
vstep2 b_src b2_src 10m
vmeas2 b2_src b2 0
x2 a b2 en enb vdd 0 tgate wn=8u wp=16u

.control
set num_threads=1
dc vsw 0.2 1.0 0.01
let ron = 10m / abs(i(vmeas1))
let ron_wide = 10m / abs(i(vmeas2))
let ron_max = vecmax(ron)
let last = length(ron) - 1
let ron_ref = max(ron[0], ron[last])
let ron_max_wide = vecmax(ron_wide)
echo "ron_max_ohm = $&ron_max"
echo "ron_ref_ohm = $&ron_ref"
echo "ron_max_wide_ohm = $&ron_max_wide"
.endc
.end
