Design failures
===============

Each failure met while the schematic was built, with its cause and the fix that the design now carries.
Figures come from schematic runs of the named bench.

Op-amp DC gain short by 7 dB
   The first cut reached 53.6 dB at tt and 52.0 dB at fast_hot (ota block bench), against the 66 dB budget.
   In this kit an NMOS at 50 uA has gm/gds of only 27 at L = 0.5 um and 55 at L = 4 um, so every NMOS-loaded stage stops near 30 dB and a longer device buys little.
   The PMOS is four times better at the same length.
   Fix: an NMOS cascode on each second-stage driver, so the PMOS source alone loads the output.
   ota1_loop now reads 67.8 dB at tt and 68.6 dB at slow_cold.

Cascode bias left the drivers in triode
   A 1u/2u diode at a quarter of the bias current put the cascode gate so low at fast_hot that the drivers sat 106 mV below saturation and the gain fell to 55 dB.
   Fix: a weaker diode, 0.5u/4u, which leaves the driver 0.16 to 0.27 V of Vds over the corners.

Bias mirrors 35 to 40 % high
   The 5u, 20u and 100u PMOS mirror devices used different finger widths.
   Fix: 5 um fingers on every PMOS of the op-amp bias.

Loop bench operating point off its settled state
   The summing nodes and the CMFB control node see only capacitors and gates, and the PMOS input pair leaks up to hundreds of pA at fast_hot.
   A 1 TOhm tie to the settled voltage then moves the node by tenths of a volt.
   Fix: each node is tied through 10 MOhm to the level that the switches give it, built from the outputs, which sits more than three decades below the unity-gain frequencies.

Loop bench latched at slow_cold
   The first ties followed the opposite output, common mode included, so with both outputs high both inputs were pulled up, the PMOS pair turned off and the outputs stayed at the supply.
   Fix: the ties carry the differential part alone and hold the common mode at VCMI.

Mid-rail switches far above the on-resistance budget
   At slow_cold the NMOS and PMOS thresholds together exceed the 1.08 V supply, so a 2u/4u transmission gate reaches 49 kOhm near 0.55 V (tgate bench).
   Fix for now: 8u/16u for the input and VCMO switches, 9.6 kOhm at slow_cold, which still settles the 1.2 pF sampling capacitor to about 20 time constants a phase.
   The 2 kOhm budget is missed and stays on the open list.

Comparator stuck on one decision
   A NAND SR latch hung directly on the StrongARM outputs loaded them unequally, by the state it held, so a 1 mV input always resolved the same way.
   Fix: equal inverters on both StrongARM outputs, feeding a NOR SR latch.

Clock generator faults
   p1d came out inverted because the outputs of the delay chain were swapped.
   The non-overlap gap was 2.86 ns at fast_hot with 6u/4u delay capacitors, so they were raised to 7u/5u (3.56 ns).

Switch netlist without its sizes
   xschem writes no template parameters on the subcircuit line of a top-level schematic, so the tgate lost wn and wp.
   Fix: the defaults are repeated in the symbol's format and marked extra.
   A single 16 um finger also simulated as 74 kOhm, so the finger count now follows the width (4 um a finger at most).

Trim DAC reference offset
   The amplifier that forces VCMI across the rppd resistor had 15 mV of offset, from a 2u/1u follower and body effect, and then 7 mV from a gain of 25.
   Fix: a 20u/1u follower with four fingers, 1u/8u loads and an 8u/4u pair, which leaves 1.8 mV.

Modulator bench too slow
   The first modulator run used more than 17 CPU minutes at tt, because ngspice limits the step to the print step of 1 ns.
   Fix: a 20 ns print step with a 10 ns step limit and a looser truncation tolerance, near 6 CPU minutes at tt.

Start-up settling read the switching ripple
   The common modes ripple by more than 20 mV at every clock edge, so the last band crossing was always in the final clock.
   Fix: each quantity is read once a clock, late in phase 1 where the outputs are held.

Planted fault crashed the loop bench
   With the cascode bias diode ten times too wide the loop gain never reaches 0 dB, and the bench stopped before printing any figure.
   Fix: the bench prints the DC gain first and lists the unity-gain measures as allowed to fail, so the fault shows as a missed gain.

Reset dragged VCMO to 0.77 V
   In reset the CMFB tied both op-amp outputs to VCMO, which comes from the rppd ladder, so the output stages pulled VCMO to 0.77 V and VCMI to 0.35 V (modulator bench, tt).
   Fix: the sense capacitors leave the outputs through two wide switches while they are precharged, and the outputs are only shorted together.

Solver stalls in the modulator run
   Whole-modulator runs stop with "timestep too small" a few ns after a rising clock edge, shortly after the comparator strobe, at one corner or another and at a different clock for every small change of the netlist or the options.
   ngspice names the reference node (or, with the 1 nH bond wire in the bench, the node of the wire).
   None of these ran every deck through: damped trapezoidal integration, backward Euler (over 20 CPU minutes), looser and tighter tolerances, a 5 or 10 ns step limit, the KLU solver, a relative pivot threshold of 1e-2, gmin of 1e-10 and 1e-11, shunt conductances, loss resistors across the bond wire, a gyrator in place of the inductor, 10 pF of decoupling on the references, and larger comparator devices.
   The benches now use gear integration with a loose truncation tolerance, a 10 ns step limit and a pivot threshold of 1e-2, and the references go through 10 Ohm without the bond wire.
   Runs that still stall are listed as open with the time of the stall.

Start-up bench blind to a dead start-up device
   With the start-up device of the bias removed, the bias on the steady supply still left its zero-current state, because the beta multiplier has a loop gain above one in weak inversion and grows out of that state on leakage alone (7.5 us at tt, startup bench).
   Fix: the bench requires the steady-supply bias to settle within 2 us, which it does in 0.11 us at tt with the start-up device and misses without it.

Comparator offset of 14 mV
   Over 20 mismatch samples at tt the comparator_offset bench found offsets from -26.8 to +25.5 mV (sigma 14.3 mV), because the input pair and the latch were minimum-length devices of 0.26 um2 and 0.13 um2.
   Fix: a 4u/0.5u input pair and 2u/0.26u latch devices, which give sigma 5.0 mV and at most 9.3 mV over the same samples, while a 1 mV input still resolves in 1.45 ns at slow_cold.

Op-amp noise over its budget
   The ota1_noise bench finds the first op-amp's in-band noise at 263 uV2 (white, sampled in both phases) and 217 uV2 (flicker) at fast_hot, against lines of 60 and 30 uV2 in the noise budget.
   The flicker part comes from the input pair, and the white part above 1 MHz from the second-stage sources, the Rz devices and the top-plate switches as much as from the pair.
   Open: the pair needs about seven times its gate area, and the sampled white noise falls only with a larger Cc at the same loop bandwidth.
