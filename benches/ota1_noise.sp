first op-amp noise with its cmfb, trim dac and integrator load, phase 2 held

.option method=gear reltol=1e-4

.include ota1_fixture.inc

.control
set num_threads=1
save v(outp) v(outn) v(sump) v(sumn)

* settle the clocked circuit, then hold phase 2
tran 1n 20.24u 0 2n
op

* The injection source sits where the op-amp's own input noise does, so the noise
* referred to it is the op-amp's differential input noise in its feedback loop. The
* top plates of Cs1, behind their switches, carry what is sampled at the end of phase 2.
delete all
noise v(topp, topn) vinjp dec 20 10 1g
setplot noise1
let f = frequency
let density = inoise_spectrum
let transfer = onoise_spectrum / inoise_spectrum

* white level at 1 MHz, flat above the flicker corner and below the loop bandwidth
let top = 0
while f[top] lt 1meg
  let top = top + 1
end
let white = density[top]

* flicker corner, where the density falls through sqrt(2) times the white level
let corner_hz = -1
let k = 0
while k lt top
  if density[k] ge 1.4142 * white and density[k + 1] lt 1.4142 * white
    let ratio = ln(density[k] / (1.4142 * white)) / ln(density[k] / density[k + 1])
    let corner_hz = f[k] * exp(ratio * ln(f[k + 1] / f[k]))
  end
  let k = k + 1
end
if corner_hz lt 0
  echo "no flicker corner found below 1 MHz"
  quit 1
end

* The transfer levels out near Cgs/(Cgs + Cs1 + Ci1) above 100 MHz, where the pair's gate
* capacitance feeds the injection through, so the bandwidth is taken from the -3 dB point
* of the loop as (pi/2) f3db, the single-pole figure of the noise budget, and not by
* integrating the transfer up to the end of the sweep.
let f3db = -1
let k = top
while k lt length(f) - 1
  if transfer[k] ge 0.7071 and transfer[k + 1] lt 0.7071 and f3db lt 0
    let ratio = (transfer[k] - 0.7071) / (transfer[k] - transfer[k + 1])
    let f3db = f[k] * exp(ratio * ln(f[k + 1] / f[k]))
  end
  let k = k + 1
end
if f3db lt 0
  echo "the loop never falls 3 dB"
  quit 1
end
let bandwidth = pi / 2 * f3db

* flicker in the band, 30 Hz to fs/256, less the white part
let flicker_psd = density * density - white * white
let k = 0
let flicker_v2 = 0
while k lt length(f) - 1
  if f[k] ge 30 and f[k + 1] le 7.8125k
    let flicker_v2 = flicker_v2 + (flicker_psd[k] + flicker_psd[k + 1]) / 2 * (f[k + 1] - f[k])
  end
  let k = k + 1
end

* white noise sampled in both phases, spread over fs/2, a 128th of it in the band
let thermal_v2 = 2 * white * white * bandwidth / 128
let white_nv = 1e9 * white
let corner_khz = corner_hz / 1e3
let bandwidth_mhz = bandwidth / 1e6
let f3db_mhz = f3db / 1e6
let thermal_uv2 = 1e12 * thermal_v2
let flicker_uv2 = 1e12 * flicker_v2
print white_nv corner_khz f3db_mhz bandwidth_mhz thermal_uv2 flicker_uv2
.endc
.end
