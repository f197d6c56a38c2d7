.option method=gear reltol=1e-4

.include ../../benches/ota1_dc_fixture.inc

* The trim code comes from one bench source, swept in Gray order so that one pin changes
* between neighbouring codes, and decoded to logic levels on the six pins. Between two codes
* the changing pin moves in quarter steps of the sweep, rising through 0.2, 0.45 and 0.7 of
* the supply and falling through 0.75, 0.5 and 0.25. A pin that crosses the threshold of its
* input inverter in one step, or stops on it, often sends the point into a fresh operating
* point (0.4 to 0.75 s each), and of the profiles tried these levels did so least often.
.func trimbit(n, weight) {floor(n / weight) - 2 * floor(n / (2 * weight))}
.func graybit(n, weight) {abs(trimbit(n, weight) - trimbit(n, 2 * weight))}
.func rise(f) {0.8 * min(f, 0.25) + max(0, min(f, 0.75) - 0.25) + 1.2 * max(0, f - 0.75)}
.func fall(f) {1 - f}
.func frac(g) {g - floor(g + 1e-3)}
.func before(g, weight) {graybit(floor(g + 1e-3), weight)}
.func after(g, weight) {graybit(floor(g + 1e-3) + 1, weight)}
.func trimlevel(g, weight) {before(g, weight) * after(g, weight) + max(0, after(g, weight) - before(g, weight)) * rise(frac(g)) + max(0, before(g, weight) - after(g, weight)) * fall(frac(g))}
vgray gray 0 0
bt0 d0 0 v = {vdd} * trimlevel(v(gray), 1)
bt1 d1 0 v = {vdd} * trimlevel(v(gray), 2)
bt2 d2 0 v = {vdd} * trimlevel(v(gray), 4)
bt3 d3 0 v = {vdd} * trimlevel(v(gray), 8)
bt4 d4 0 v = {vdd} * trimlevel(v(gray), 16)
bt5 d5 0 v = {vdd} * trimlevel(v(gray), 32)
rd0 d0 t0 50
rd1 d1 t1 50
rd2 d2 t2 50
rd3 d3 t3 50
rd4 d4 t4 50
rd5 d5 t5 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The fixture holds the mid code on the pins. Its drivers are lifted to 1 T so that the
* decoder above sets the code.
alter rt0 = 1e12
alter rt1 = 1e12
alter rt2 = 1e12
alter rt3 = 1e12
alter rt4 = 1e12
alter rt5 = 1e12

* All codes in one sweep, each point started from the one before. A point that needs more
* than ten iterations starts afresh, which costs less than running on to the default fifty,
* and a fresh start goes straight to gmin stepping, since a direct attempt never converged.
option itl2=10 noopiter
dc vgray 0 63 0.25
let offset = v(sumn) - v(sump)
let cm_error = (v(outp) + v(outn)) / 2 - v(vcmo)
let code = (v(t0) + 2 * v(t1) + 4 * v(t2) + 8 * v(t3) + 16 * v(t4) + 32 * v(t5)) / v(vdd)
wrdata offsets_sweep.txt code offset cm_error

* A fresh operating point at the last code of the sweep (32) shows that the sweep kept to the
* same solution through every code. One is enough, since each costs about as much as forty
* points of the sweep.
alter vgray = 63
op
let offset = v(sumn) - v(sump)
let cm_error = (v(outp) + v(outn)) / 2 - v(vcmo)
let code = (v(t0) + 2 * v(t1) + 4 * v(t2) + 8 * v(t3) + 16 * v(t4) + 32 * v(t5)) / v(vdd)
echo "result lone $&code $&offset $&cm_error"
echo "result done 1"
.endc
