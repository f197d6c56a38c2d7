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
   The ota1_noise bench finds the first op-amp's in-band noise at 265 uV2 (white, sampled in both phases) and 214 uV2 (flicker) at fast_hot, against lines of 60 and 30 uV2 in the noise budget.
   The flicker part comes from the input pair, and the white part above 1 MHz from the second-stage sources, the Rz devices and the top-plate switches as much as from the pair.
   Three sizing attempts follow, each built on the one before and run in a copy of the tree at tt, slow_cold and fast_hot.
   Their thermal figures come from the bench's first form, which integrated the transfer to the top plates up to 1 GHz.

Op-amp noise, tail current and Cc doubled
   The ota1_noise bench read 253.7 uV2 of sampled white noise and 214.4 uV2 of flicker at fast_hot, against lines of 60 and 30 uV2.
   At 1 MHz the input pair gave 53 % of the input noise, the first-stage loads 29 %, the Cs1 top-plate switches 10 % and the trim DAC 5 %.
   The tail, the loads and their reference were doubled, the pair was widened to four 50u/1u devices and Cc was raised from 1.5 to 3.5 pF, which kept the unity-gain frequency at 11.5 MHz at slow_cold.
   Thermal noise fell to 117.1, 75.2 and 177.5 uV2 at tt, slow_cold and fast_hot, and flicker to 81.6, 63.3 and 107.1 uV2, with 191.6 uA against 166.1 uA at tt.
   The noise bandwidth at fast_hot rose from 31.2 to 41.1 MHz, because the Rz zero moves down with Cc and the wider gates lift the transfer above 100 MHz.

Op-amp flicker, larger pair and long loads
   The flicker of the PMOS pair does not fall with current, and in this kit a PMOS shows about twice the flicker amplitude of an NMOS of the same size.
   On top of the doubled tail, the pair went to four 90u/2u devices (seven times the gate area), the loads to 64u/6u, Cs1 to five units and Ci1 to twenty.
   Flicker met its line at 22.9, 19.2 and 28.7 uV2 at tt, slow_cold and fast_hot.
   The 2.2 pF of gate capacitance on each summing node pulled the common-mode phase margin down to 34.3, 40.8 and 29.7 deg, under the 45 deg limit.
   The thermal figure rose to 299.4 uV2 at fast_hot, because the transfer from the injection source to the top plates levels out near 0.25 from 100 MHz to the 1 GHz end of the sweep.

Op-amp thermal noise, fourfold tail
   The tail went to four times its first value with its controlled part halved, which restored the common-mode phase margin.
   The loads went to 128u/6u, the pair to four 128u/1.4u devices and Cc to 5.6 pF, and Rz to 14 fingers (ron times gm near 1.2) so that its zero stays above the unity-gain frequency.
   Every loop row held, at worst 48.3 deg of common-mode phase margin and 10.05 MHz at slow_cold, and flicker stayed in its line (19.7, 15.8 and 25.6 uV2).
   Thermal noise read 116.5, 77.3 and 175.6 uV2, and 52 of the 75 MHz of noise bandwidth at fast_hot lay above 100 MHz.
   With the pair back at its first gate area (four 50u/0.5u), Cc at 6.3 pF and 2u/4u top-plate switches, thermal noise read 53.8, 39.2 and 78.4 uV2 and flicker 119.9, 92.6 and 159.5 uV2.
   The op-amp drew 236.3 uA at tt in both versions, and the trim bench at tt read a range of 4.8 mV and a step of 0.155 mV, because gm of the pair rose 3.6 times while the trim DAC current stayed the same.
   Open: the pair area that flicker needs keeps the thermal figure over its line at any current, so flicker is left to chopping the first op-amp at fs/2.

Noise bandwidth read the gate feedthrough
   The first form of the ota1_noise bench integrated the squared transfer from the injection source to the Cs1 top plates up to the 1 GHz end of its sweep.
   Above 100 MHz that transfer levels out near Cgs/(Cgs + Cs1 + Ci1), so the figure grew with the pair's gate area and with the sweep's end (52 of 75 MHz above 100 MHz in the third noise attempt).
   Fix: the bandwidth is (pi/2) times the -3 dB frequency of that transfer, the single-pole figure of the noise budget.
