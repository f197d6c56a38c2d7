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

Comparator regeneration stepped over
   The trim_direction run at slow_cold stopped at 19.258 us.
   The strobe at 19.25 us met x2 of -0.34 mV, the StrongARM hovered for about 2 ns, and under a truncation tolerance of 20 the step had grown to 0.23 ns when it regenerated.
   The sg13_lv devices are OSDI models that restart every retry from the failed iterate, so every cut after that step failed.
   The same control let one tt decision of 257 disagree with x2 (-1.6 mV at 80.755 us) and stopped the fast_hot modulator run at 120.75 us.
   Fix: every whole-modulator bench shares one step control, with breakpoints every 0.25 ns from 4 to 10.5 ns after each rising clock edge and the default truncation tolerance elsewhere.
   Phase 1 crosses half the supply 4.4 ns (fast_hot) to 7.4 ns (slow_cold) after the edge, and the bit has settled 1.6 ns later at the smallest input met.
   With the bond wire back, the modulator bench counts 160 ones at tt, slow_cold and fast_hot with no decision against x2 (smallest x2 at a strobe 1.27, 0.17 and 0.048 mV), and the trim_direction benches finish with 125 and 132 ones at tt and at slow_cold.
   After the op-amps kept their common-mode loop working in reset it counts 161 ones at tt and 160 at fast_hot, again with no decision against x2.

Count moved with the reference bond wire
   A fast_hot run with the 1 nH bond wire and the KLU solver had counted 165 ones against 158 without it.
   The difference came from the step control and not from the wire, because with the strobe windows resolved the modulator bench counts 160 ones at every corner with the wire in place.
   Fix: 10 Ohm and 1 nH on each reference in every whole-modulator bench, and no extra decoupling in refgen.

Whole-modulator records over their CPU budget
   A 256-clock record with resolved strobes takes 742 to 957 CPU seconds a corner (modulator, trim_direction and swing benches), against 7 minutes.
   Each timepoint costs about 9.5 ms, almost all of it in the OSDI device loads, and a clock takes about 340 timepoints: 160 in the strobe window, 90 at the falling clock edge and the rest at the 10 ns step limit.
   A 25 ns step limit saved 10 % and moved the tt count to 161, so it was not kept.
   Open.

Record cost by event and by device
   The first 25 us of the tt record (10 reset clocks and 40 more, modulator bench with ``rusage all``, extracted ota1, bias, ota and cmfb) took 82,073 Newton iterations for 17,863 accepted and 4,261 rejected timepoints.
   On a busy 8-core machine that was 322 CPU seconds, 280 of them in the device loads, 29 in factoring and 6 in solving.
   An iteration limit of 40 instead of 10 gave the same counts, so no timepoint failed to converge and every rejection came from the truncation error.
   The same deck stopped at points inside the eleventh clock after release gave each part of that clock its share.

   =================================================================  ==========  ========  ========
   part of the clock                                                  iterations  accepted  rejected
   =================================================================  ==========  ========  ========
   0 to 4 ns after the rising edge (p2 and p2d fall, fl or fh opens)  364         55        30
   4 to 12.5 ns (strobe window, p1 rises, comparator decides)         525         150       12
   250 to 262.5 ns (p1 falls, p2 rises, fh or fl closes)              630         96        42
   rest of the clock                                                  166         65        4
   =================================================================  ==========  ========  ========

   The nets that move most at those timepoints are the delay and gating stages of the clock generator, the comparator and the reference switches.
   The opening of the fl switch 3.6 ns after the rising edge takes 26 timepoints in 0.5 ns, and the closing of fh or fl in phase 2 takes 20, while the reference bond wires ring.
   Outside the edges the 10 ns step limit sets the step.

   The record holds 400 MOS devices (clock generator 108, both trim DACs 99, switches 64, second op-amp 48, first op-amp and its CMFB 48, comparator 23, bias 10) and 39 rppd resistors.
   Each MOS device costs about 8 us an iteration and each rppd about 1.6 us, from a cost probe with linear resistors in place of the rppd (316.5 against 321.6 CPU seconds).
   Joining resistor legs therefore saves under 2 %.
   Replacing the second trim DAC by one 63-unit mirror would remove about 47 MOS devices and 13 rppd, near 10 % of the run (an estimate from these costs, not run).

   Each change below ran the same 25 us beside the unchanged deck.

   =========================================  ==========  ========  =======  ==============================
   change                                     iterations  rejected  CPU s    result
   =========================================  ==========  ========  =======  ==============================
   none                                       82,073      4,261     321.6
   KLU solver                                 82,114      4,258     303.7    kept
   trapezoidal rule                           58,756      2,435     232.1    rings, not kept
   trapezoidal rule, xmu 0.4                  53,058      1,810     242.3    rings, not kept
   breakpoints every 0.5 ns                   77,414      4,567     301.3    0.2 ns steps, not kept
   trapezoidal, breakpoints every 0.5 ns      53,295      2,545     232.0    rings, not kept
   LC tank driven by p1, no breakpoints       84,568      6,795     312.7    not kept
   Gear order up to 3                         82,058      4,262     319.0    no effect
   iteration limit 40                         82,073      4,261     343.1    no effect
   =========================================  ==========  ========  =======  ==============================

   Under the trapezoidal rule the summing nodes of the first integrator ring about 16 ns into phase 2, while the step grows from 1 to 10 ns.
   There successive steps alternate in sign by 1 to 2 mV (33 such runs in 40 clocks, none under Gear).
   x2 at the strobes then differs from the Gear run by up to 0.64 mV, close to the 1 mV above which a decision against x2 counts as an error.
   With xmu at 0.4 they still alternate (14 runs in 40 clocks), and x2 at the strobes differs by up to 1.07 mV from a Gear run at a relative tolerance of 1e-4.
   Whole records under the trapezoidal rule with KLU still counted 160, 161 and 160 ones at tt, slow_cold and fast_hot with no decision against x2, in 1069, 1091 and 1145 CPU seconds, and the output common modes late in reset moved by up to 1.1 mV.
   Breakpoints every 0.5 ns let the step in the strobe window reach 0.2 ns, close to the 0.23 ns that stepped over a regeneration at slow_cold.
   A parallel LC tank that p1 drives through a transconductance kept the step short after each strobe, but it was rejected more often than it saved.

   Fix: the whole-modulator benches use the KLU solver, which saved 5.6 % of the 25 us span and 7.5 % of the startup bench at tt (372.1 against 402.3 CPU seconds, same figures).
   With it the modulator bench counts 160, 161 and 160 ones at tt, slow_cold and fast_hot with no decision against x2, and its power and reset and release rows equal those of the CI run of the landed deck to three digits.
   The records took 1572, 1435 and 1527 CPU seconds.
   swing_positive and swing_negative at slow_cold met their rows with 192 and 65 ones in 1421 and 1430 CPU seconds (1554 for swing_positive as landed, run beside it), and trim_direction_code0 and trim_direction_code63 counted 124 and 130 ones at tt as in the CI run.
   Open: the record still takes about 25 CPU minutes on the busy machine.

First decision of a record made on zero
   In reset both op-amp outputs are shorted, so the first strobe (0.26 us, just after the supply ramp) meets x2 of exactly 0 V and the comparator resolves it by round-off.
   The bit then alternates through reset in one of two phases, and the whole record after release follows from that first bit.
   A change of the numerics can pick the other phase.
   The modulator deck at tt gave a first bit of 1 as landed, with KLU and under the trapezoidal rule, but 0 with a relative tolerance of 1e-4 and under the trapezoidal rule with xmu 0.4, and x2 at the first strobe after release was then -191 mV instead of +197 mV.
   swing_positive at slow_cold gave 0 as landed and 1 with KLU, and its x1 and x2 margins moved from 149.6 and 189.9 mV to 163.6 and 208.6 mV with the same 192 ones.
   Counts stay within one, but the swing extremes follow the sequence of bits, and two records can only be compared point by point when their first bits agree.
   Not changed, since the effect stays within the rows.

Record cost, strobe window and reference decoupling
   The fixed window of strobe breakpoints ran from 4 to 10.5 ns after every rising clock edge, but phase 1 crosses half the supply 5.7 ns after the edge at fast_hot, 6.8 ns at tt and 9.4 ns at slow_cold, and the bit moves 0.4 to 0.6 ns after the crossing.
   Most of the window was therefore spent away from the regeneration, and at slow_cold it ended only 1.1 ns after the crossing.
   On the first 25 us at tt, a window of twelve breakpoints around the crossing took 75,578 Newton iterations against 82,073, with x1 and x2 at every clock within 0.015 mV of the fixed window's run.
   The reference bond wires rang for about 26 timepoints at each opening and closing of the reference switches, and 10 pF from each reference to ground brought the same span to 71,021 iterations.
   A 25 ns step limit on top saved another 3 % but moved x1 by 0.57 mV and x2 by 9.7 mV at the end of phase 2, and a 50 ns limit changed 9 of 40 decisions, so the 10 ns limit stays.
   Fix: the records read the delay of phase 1 at their corner in a short run through the first clocks of reset and place ten breakpoints from 0.5 ns before the crossing to 1.75 ns after it (strobe_window.inc), and refgen decouples each reference with four 2.4 pF units.
   With KLU as well, the modulator deck took 375,751 iterations at tt against 436,044 as landed and counted 159, 161 and 160 ones at tt, slow_cold and fast_hot with no decision against x2 and the same power, reset and release figures.

Record cost, one trim DAC
   The second trim DAC in ota1 only sank the first DAC's constant 63 units into trimcm, and it held 47 MOS devices, 13 rppd legs and a MIM of the extracted cell.
   Fix: the trim DAC copies its 63 units through a mirror and an always-on cascode into its own icm output, which ota1 wires to trimcm, and the extracted ota1 holds 100 MOS devices instead of 147.
   The op-amp's trimcm node moved by 0.27 mV, ota1's supply current fell by 2 uA at tt, and the trim range rows moved by under 0.2 mV.
   The modulator record at tt took 1270.7 CPU seconds against 1521.9 for the same deck with two DACs, both run at the same time.

Record at 71 % of the landed one
   The target for a 256-clock record is 40 % of the CPU time of the record as landed (commit 5f2a9d3), measured side by side.
   In the CI run of commit e152bbc the tt record took 1044.8 CPU seconds, and the landed tt record, run beside it on the same machine, 1475.7, so the record costs 71 % of the landed one (73 % in the CI run of 2a8be20 with the same deck, 1069.9 against 1456.3).
   The three changes are the KLU solver (5.6 % of the first 25 us), the strobe window per corner with decoupled references (375,751 against 436,044 Newton iterations for the whole tt record), and one trim DAC (16.5 % of a record at the same load), each with its own entry above.
   The trapezoidal rule would take about 30 % more off, but it rings on the first integrator's summing nodes, and step limits above 10 ns move x1 and x2 at the end of phase 2 by up to 9.7 mV.
   The device loads of about 350 MOS devices and 26 rppd set the cost of every Newton iteration, so a record near 40 % would need about half the devices or half the iterations of a clock.
   Open (modulator_cpu_budget).

Start-up run stopped in the supply ramp
   With the KLU solver and the decoupled references, the startup bench stopped at slow_cold at 9.26 us with "timestep too small" on the node of the vrefp bond wire (CI run of commit 2a8be20).
   The supply stood at 1.0 V of its ramp there, and phase 1 crossed half of it 11.5 ns after the clock edge at 9.25 us, past the fixed strobe window that ends at 10.5 ns (20 ns after the edge at 0.84 V), so the comparator regenerated under a step that grew with the truncation error and the run stopped 1.1 ns later.
   The same run finished without KLU, without the decoupling, and with the window taken to 16 ns, so the earlier records had stepped over these late strobes of the ramp without stopping.
   Fix: the startup bench holds its breakpoints from 4 to 24 ns after each rising edge.

Reset leaves the output common mode off VCMO
   With the common-mode loop open in reset, the outputs of the first op-amp sat 427 mV above VCMO at tt, 539 mV below it at slow_cold and 671 mV above it at fast_hot, and those of the second op-amp 498 to 681 mV above it (modulator bench).
   After release the first summing node needed 18 to 22 clocks, and the second 9 to 14, to stay within 10 mV of VCMI.
   The release transient also carried x1 to -0.47 and +0.62 V in the +0.4 V swing run at slow_cold, 178 mV above the highest level at which the PMOS sources stay saturated.
   Fix: the common-mode loop keeps working in reset.
   The modulator bench then reads the output common modes within 5 mV of VCMO late in reset, and both summing nodes within 10 mV of VCMI from the first clock after release, at tt and fast_hot, and so does the startup bench at every corner.

Operating point lost at slow_cold
   With the common-mode loop working in reset, the modulator bench at slow_cold found no operating point: gmin stepping and source stepping failed, and the transient that ngspice starts in their place stopped at its first timepoint.
   The op-amps with the open loop in reset converged at once at the same corner, and the bond wire is not the cause, since a run with 1 mOhm in place of each wire stops in the same way.
   The CMFB control nodes connect only to capacitors and gates once the reset switches that tied them to cmref are gone, so at -40 C nothing but gate leakage defines them at DC.
   Fix: the supply, the references and the input of the whole-modulator benches rise from 0 V in 200 ns, so the operating point is the trivial one at 0 V and reset brings the circuit to its state, which the reset rows check.

Tail and loads apart at the balance point
   At cmctl = cmref the tail of the first op-amp gave 20 uA against loads of 2 x 12.5 uA, and that of the second 12 uA against 2 x 7.5 uA, so the switched-capacitor CMFB left the second op-amp's outputs at 0.611 V.
   The first op-amp came within 1 mV only because two ratio errors cancelled (the loads ran 5.63 times their reference instead of 5, at 0.396 V against 0.222 V of Vds).
   Fix: the control device copies its reference at equal Vds through two cascodes that hold its drain at cmref, and the tail is 2.25 times the bias, which covers the loads at the driver's gate voltage.
   ota1_loop reads the output common mode 1.1, 3.6 and -2.1 mV from VCMO at tt, slow_cold and fast_hot, and ota2_loop 0.7, 2.9 and -1.3 mV.

Trim current not followed by the op-amp bias
   The trim DAC adds 63 units, 3.5 to 4.3 uA, to the first-stage outputs at every code, a current set by an rppd resistor that the op-amp's tail does not follow, so it moved the balance point with the corner.
   Fix: a second trim DAC with both outputs joined feeds a diode in the op-amp, whose two copies sink the same current from the first-stage outputs.

Drivers near triode in the second op-amp
   The second op-amp's drivers kept only 16 to 28 mV of Vds - Vdsat at tt (the first op-amp's 40 to 58 mV), because the cascode bias diode sat too high.
   Fix: a narrow 0.15u/0.6u cascode bias diode fed by half the bias current, which leaves 92, 92 and 125 mV in the first op-amp and 62, 71 and 77 mV in the second at tt, slow_cold and fast_hot.

Nulling ratio off its design value
   The Rz replica set Ron gm near 1.7 (1.65, 1.75 and 1.69 at slow_cold, tt and fast_hot) instead of 2, because the 2 um replica device had a threshold 38 mV above the 11 um Rz device.
   Fix: Rz is eight 2.4u/2u fingers and the replica one such finger at the driver's current density, with a slice of the cascode and driver holding its source at the first-stage level, so the finger count alone sets the ratio.
   ota1_loop reads 2.18, 2.12 and 2.18, and ota2_loop 2.18, 2.09 and 2.18, at tt, slow_cold and fast_hot.

Device reads in the loop benches
   The loop benches read the load headroom from the op-amp's own devices (@n.xota.xm14...), which an extracted netlist renumbers, so every figure of those runs would be lost once the op-amp is drawn.
   Fix: the benches read bench-side copies of the loads, the drivers and the nulling device, driven to the voltages of the labelled nets of the cell.

Non-overlap gap short at fast_cold
   The clockgen bench read a gap of 2.68 ns between the phases at fast_cold (ff, 1.32 V, -40 C), a crossing outside the locked corners, against 3 ns.
   The 5u MIM of each non-overlap delay sets only part of the gap, and at that corner the inverters around it are fastest.
   Fix: an 8u MIM in each non-overlap delay, which gives 3.57 ns at fast_cold and 7.99 ns at slow_cold, with phases still 241.9 ns wide at slow_cold.

Bias start-up read 10 us on a steady supply
   The bias bench read 10.0 us at tt, fast_cold and slow_hot for the instance started on a steady supply, because its output read 8.84 uA until the end of the other instance's supply ramp at 10 us and 9.77 uA after it.
   The node voltages were the same before and after, and the operating point gives 9.77 uA.
   The trapezoidal rule had left a charge current in the output diodes after the start-up kick that never decayed, and the breakpoint at 10 us reset the integration.
   Fix: the bench integrates with Gear, as the whole-modulator benches do, and reads 0.14, 0.15 and 0.14 us at tt, slow_cold and fast_hot.

CMFB hold capacitor left floating
   The first drawn cmfb failed LVS (signoff extract on the cmfb cell): the layout held 16 nets against 15, with one cap_cmim bottom plate missing from vss.
   The bottom plate of C5 had no connection, because the plate row and the switch row share no metal below TopMetal1.
   Fix: two Metal4 straps, one on each side of the axis, from the C5 plate margin to the vss rail of the switch row.

CMFB control node coupled unequally to the outputs
   The extracted cmfb (pex of the drawn cell) gave 3.21 fF from cmctl to outn against 1.31 fF to outp, a difference of 2.4 % of the 80 fF sense capacitors.
   The cmctl and outn port lines ran side by side for 20 um in one gap between the lower capacitors.
   Fix: cmctl leaves the C5 via stack on the axis, under C5, whose bottom plate screens it, and outp and outn each take one gap.
   The extraction now gives 1.329 and 1.327 fF.

Clock pins shorted in the ota1 wiring
   A build of ota1 on stand-in leaf cells failed DRC with M1.b and M4.b beside the cmfb clock pins.
   Every pin was carried onto Metal4 through a via stack, and the stacks of clock lines 0.6 um apart overlapped.
   Fix: a pin leaves on its own metal at its own width, and only pins on Metal3, Metal5 or above change to Metal4.

Op-amp diodes open in the first layout
   The first drawn ota failed LVS (signoff extract on the ota cell) with 32 nets in the layout against 25, and ibias, trimcm, cmref, nload, pctl, cmcas and vrz each split in two.
   The gate pad of every diode-connected device sat 0.23 um short of its drain strap, so no diode was closed.
   Fix: a Metal2 link from each diode's gate pad to its drain strap (M1, M4, M7, M9, M23, M29, M31).

Narrow cascode bias diode from the generator
   The 0.15u/0.6u diode M28, drawn by the kit's generator with its gate contact, failed Magic's DRC with M1.b and M1.d.
   At that width the generator draws a dogbone whose gate contact Metal1 lies 0.12 um from the source and drain Metal1, and each source and drain pad holds 0.063 um2.
   Fix: the device is generated without gate contacts, its poly is extended 0.75 um above the channel to a contact of its own, and the source and drain pads are grown to 0.137 um2.

Trim DAC devices lost in the first drawn cell
   The first drawn trim_dac failed LVS (signoff extract on the trim_dac cell) with 12 NMOS against 15 and 26 PMOS sizes against 35, and the whole ia switch row missing.
   The layout script gave every generated device the same instance name, and Magic's gencell regenerates an existing instance of that name, so each new size replaced the one generated before it.
   Fix: each generated size gets its own instance name, and copies of a size are placed from its generated cell.
   The next extraction left the C1 top plate apart from ampout, because the Metal3 of the plate's via stack did not reach the ampout bus. Metal3 now joins them, and LVS matches.

Trim DAC first DRC run
   The first DRC run of trim_dac (signoff run of a configuration with trim_dac alone, drc lvs pex) failed six rules.
   EXTB.b failed 12 times because the EXTBlock added over each leg of R1 lay 0.12 um from that of the next leg.
   pSD.l failed 10 times on pSD holes where the dummy column stood 7.0 um from the last unit column.
   Gat.d, pSD.e and Cnt.g1 failed on the n-well tie of the inverter row, which lay 0.05 um from the PMOS gate poly.
   TM1.b failed once on the TopMetal1 feed to the C1 top plate, which ran 1.2 um from the plate.
   Fix: the marks script joins marks closer than 0.31 um, as Magic joins its own EXTBlock and pSD, the column pitch is at least 7.5 um, the tie sits 0.35 um higher, and C1 moved 1 um away from the feed.
   The next run gave no DRC error and a clean LVS.

Trim unit current lower on the drawn resistor
   R1 is drawn as 13 legs of 23 um in series, because a single 299 um leg does not fit the cell. With the schematic's single 299u resistor the trim_dac bench read iu = 61.855 nA at tt, and on the extracted cell 61.181 nA (1.1 % lower), since each leg adds its own two heads.
   Fix: the schematic holds the same 13 legs of 23u, and the trim_dac bench at tt reads 61.181 nA on both.

Stale ota1 layout after a stopped script
   The first ota1 script with a single trim DAC stopped on its own check that ia, ib and icm lie on one edge of trim_dac, because the icm pin, 0.5 um wide and 0.3 um below the top of the cell, ran further along the north edge than along the west one.
   Magic still exited with 0, so make kept the GDS of the earlier run with two DACs, and signoff extract on ota1 failed LVS with 9 MIM capacitors against 8 and 147 MOS devices against 100.
   Fix: the icm pin is 0.3 um wide, so it lies on the west edge, and make deletes a cell's GDS before Magic draws it, so a script that stops leaves no GDS and its rule fails.

First integrator swing margin short
   The swing benches at slow_cold left x1 70.2 mV (+0.4 V) and 61.9 mV (-0.4 V) from the limits where the output devices leave saturation, against 80 mV.
   Rescaling the loop alone (a1 from 1/4 to 1/6 with Ci1 at twenty-four units, a2 from 1/2 to 3/4 with Cs2 at three units, which leaves x2 and the noise transfer as they were) gave 55.5 and 71.3 mV.
   The worst point was then no longer the signal but a dip of 0.3 V on one output in the first 15 ns of phase 2.
   The bottom plates step by 0.6 V faster than the op-amp can answer, the summing node follows through Cs1 (to -33 mV), and with only the CMFB capacitors on the output, the output follows the summing node through Ci1.
   The pull-up of a class-A output is its fixed PMOS current, so the falling side takes 30 ns to recover.
   Fix: the rescaled loop and two 0.3 pF units from each output of the first op-amp to ground, which give 139.8 and 156.4 mV at slow_cold.
   In a 10 us run of the same deck at slow_cold with 0.5 pF a side, the summing node's dip stopped at +27 mV instead of -33 mV; the 0.6 pF that was built was not run that way.
   ota1_loop keeps 72.9 deg of phase margin and 53.4 deg of common-mode phase margin at worst.

Extracted record too slow
   With Magic's extraction of the drawn cells, a 256-clock modulator record at tt was still running after 30 CPU minutes (13 to 14 minutes on the schematic), and was stopped.
   Magic writes every finger of a drawn array as a device of its own, so the first op-amp held 776 devices against 185 in its schematic, 100 of them shorted dummies, and the OSDI device loads take almost all of the run time.
   Fix: layout/merge_fingers.tcl writes the netlist that the benches simulate, with the fingers that share all four nets, length and finger width joined into one device of the summed width, finger count and junction geometry, and the dummies with all four terminals on one net left out.
   Every wiring capacitor stays, and signoff's LVS matches the merged netlist against the schematic.
   ota1_loop at tt reads 74.6 deg of phase margin and 57.4 deg of common-mode phase margin on the merged netlist, against 74.0 and 56.8 deg on Magic's own.

Bias cell first DRC runs
   The first DRC run of the drawn bias cell (signoff run of a configuration with bias alone, drc lvs pex) failed four rules, with LVS clean.
   pSD.j failed 16 times and pSD.i 3 times because the generator's guard ring, on the side of a device without gate contacts, leaves 0.22 um from the pSD of the ring to the NMOS gate and 0.18 um of pSD around the PMOS gate.
   M2.d failed 22 times on the 0.3 um square Metal2 of the via stacks from each guard ring to its rail, and M1.d twice on the source and drain pads of the 0.3 um wide M5.
   Fix: every transistor has gate contacts on both ends, which moves the ring away on both sides, the ring stacks hold 0.3 by 0.5 um of Metal2, and the M5 pads grow outwards with a tab.
   The second run failed M1.d once on the far gate contact of M7 (0.074 um2 at L = 0.5 um) and M2.b 8 times where the ring stacks lay 0.2 um from a supply riser.
   Fix: M7's far gate contact gets a 0.3 by 0.22 um pad, and the stacks are 0.3 um wide.
   The third run gave no DRC error and a clean LVS.

Bias currents lower on the drawn resistor
   R1 is drawn as 5 legs of 17 um in series. With the schematic's single 85u resistor the bias bench read ib1 = 9.768 uA at tt, and on the extracted cell 9.640 uA (1.3 % lower), since each leg adds its own two heads.
   Fix: the schematic holds the same 5 legs of 17u, and the bias bench at tt reads 9.640 uA on it and 9.644 uA on the extracted cell.

Second op-amp loop bench stopped at slow_cold
   With the drawn op-amp and CMFB extracted, ota2_loop at slow_cold stopped at 10.7509 us with a time step of 2.5e-21 s, and ngspice named the bias node pbias.
   The loop holds the second op-amp's outputs within 0.2 mV of each other, and the comparator that loads them strobes at every rising edge of p1 and hovers before it decides.
   The run failed 1 ns after such an edge, where the comparator's internal nodes moved 0.18 V within the last three steps.
   Fix: the bench forces breakpoints every 0.25 ns for 8 ns after each rising edge of p1, as the whole-modulator benches do after each strobe, and the same run then finishes (107.3 deg of phase margin).

Model read none of its parameters
   The first model runs with a parameter file stopped with "VVP ERROR: %cmp/u operand width mismatch" and ran away to all ones, because Icarus mishandles a case statement on a string variable against string literals.
   Fix: the model matches each key with an if chain of string comparisons, and a run with a 12 fF Cs1 reads 68.4 dB against 68.6 dB from kT/C and quantization alone.

Model SNDR scattered with the start state
   The ideal loop at exactly 1 kHz (fs/2000) fell into repeating patterns that depend on its start state, and its SNDR scattered by 1.2 dB (one sigma) from seed to seed, more than the 1 dB that the noise budget keeps for the scatter of a fitted record.
   Fix: the model runs 65 cycles in 2^17 samples (991.8 Hz) after 1024 clocks of start-up, where the ideal loop scatters by 0.40 dB.

SNDR under 80 dB at fast_hot
   The model bench reads 79.36 dB at fast_hot, 80.34 dB at tt and 80.83 dB at slow_cold, with the first op-amp's noise estimated from .noise at 234 uV2 white and 214 uV2 flicker in the band at fast_hot, against budget lines of 60 and 30.
   Quantization (84.85 dB without noise at fast_hot, 2.6e-10 V2) and kT/C of Cs1 (1.59e-10 V2) sit at their budget lines, so the miss is the op-amp's, whose three sizing attempts are the entries under op-amp noise above.
   A model run at tt with the op-amp's two lines set to 60 and 30 uV2 reads 82.4 to 82.6 dB over three seeds, so the loop, the capacitors and the rest of the model meet the row once the op-amp does.
   Open, with the op-amp noise, until chopping of the first op-amp has its design review.

Second op-amp slew under its budget line
   The model's block run reads 3.71 V/us rising and 3.53 V/us falling for the second op-amp's differential output at slow_cold, with its integrator and the comparator as load, against 5 V/us (7.0 at tt, 11.0 at fast_hot).
   x2 still settles within phase 2 in the model, which takes this figure, and the modulator bench counted 161 ones at slow_cold with no decision against x2 in the last CI run.
   Open.

Planted DAC fault not seen by the calibration bench
   The first fault aimed at the model swapped the trim DAC outputs in ota1's netlist and layout alike, and the CI run on a clean clone reported that no item of offset_after_calibration went from pass to fail.
   The calibration bench reads the offset table from the ota1 fixture, which takes ota1 apart to break the loops and wires the trim DAC itself, so ota1's own wiring of the DAC reaches only the whole-modulator benches.
   The fault stood as a listed miss, and a second fault swaps the gates of each steering pair inside the DAC, schematic and layout alike, which the calibration bench fails at -17.96 mV (code 63) at tt.
   Fix: the trim and calibration benches drive ota1 as it is wired, trim DAC included, and tie its CMFB control node by its flattened name.
   The first fault is now aimed at trim_range_high, which reads -17.7, -19.8 and -16.5 mV under it at tt, slow_cold and fast_hot on the extracted layout, and the calibration bench fails it as well (-17.96 mV at tt).

Reversed offset table refused as a failed measurement
   With the steering pairs swapped, the block script stopped on its own check that the offset rises from code 0 to code 63, so the calibration bench exited without a figure, which is no catch.
   Fix: the script takes a falling table as a result and checks only that every offset lies within 100 mV, and the calibration on the model shows the reversal.

Ones agreement blind to a wrong model
   At +0.2 V from reset the model and the transistors both count 160 or 161 of 256, and so do the model with 20 dB less gain in both op-amps and the model with a third of their unity-gain frequencies (tt, same record), so model_agreement passes almost any stable loop.
   The first comparison of x1 and x2 let the model run free beside the transistor record, and it read 127 mV (x1) and 164 mV (x2) RMS at tt for the model as built.
   The first step after release was 1.3 mV apart in x1, the second integrator took that up by about 1 mV a clock, and from strobe 15 on (x2 of 3.4 mV in the model against -12.7 mV in the transistors) the two loops took different decisions and x1 and x2 differed by as much as they swing.
   Fix: the deck writes x1, x2 and the bit at every strobe from the last one in reset on, and the model follows that record, starting each clock from the record's state and decision at the strobe before.
   The modulator bench prints the RMS difference of x1 and x2 over the 256 strobes, and rows model_x1_agreement and model_x2_agreement hold them at every corner.
   Shifted by one clock either way, the same comparison reads about 129 mV (x1) at tt, so strobe k of the model and of the record are the same clock.

Second integrator short of its step on transistors
   Following the record, the model as built reads 0.23 mV (x1) and 2.16 mV (x2) RMS at tt, 0.03 and 0.20 mV at slow_cold, and 0.13 and 2.61 mV at fast_hot (modulator bench runs at each corner, drawn cells extracted and the rest from their schematics).
   The tt x1 figure comes mostly from the first clock after release, whose step on transistors differs from the model's by 3.5 mV, and otherwise x1 stays within about 0.04 mV.
   The x2 differences follow the step: a fit over each quarter of the record gives the transistors' x2 step 1.3 to 3 % short of the model's in both the x1 and the reference term, all through the record at fast_hot and from strobe 190 on at tt (0.2 to 0.5 mV RMS before it).
   A second op-amp that settles short in phase 2 would do this, and the model's block run does not see it, but the cause is not analysed yet (model_x2_step in the open items).

Model errors planted outside CI
   Two model errors are patches in tests/faults/, applied by ``make model-errors`` to a copy of the tree, which then runs the whole modulator bench at tt.
   They are not faults of the sign-off configuration, because a fault reruns its bench at every corner and each run of this bench holds a whole transistor record.
   The rows are set from these figures: model_x1_agreement at 0.35 mV and model_x2_agreement at 2.8 mV.

   .. list-table::
      :header-rows: 1

      * - model
        - tt x1, x2 (mV)
        - slow_cold x1, x2 (mV)
        - fast_hot x1, x2 (mV)
        - ones at tt
      * - as built
        - 0.23, 2.16
        - 0.03, 0.20
        - 0.13, 2.61
        - 161 (160 on transistors)
      * - 20 dB less gain in both op-amps (model_gain_low)
        - 0.49, 1.94
        - 0.36, 0.35
        - 0.59, 2.08
        - 160
      * - a third of both unity-gain frequencies (model_bandwidth_low)
        - 0.23, 3.01
        - 0.41, 8.31
        - 0.12, 1.87
        - 161

   The tt figures of the two errors come from runs of the whole bench in a patched copy of the tree, as ``make model-errors`` makes them, with the bench's run limit raised to 60 minutes in the copy because the record took 27 minutes on the machine that ran them.
   The slow_cold and fast_hot figures of the two errors come from the patched model following the records of the runs of the model as built at those corners, without a new transistor record.
   The gain error fails model_x1_agreement at all three corners, since each x1 step of the model then moves by about 0.4 mV RMS from the transistors' one.
   The bandwidth error fails model_x2_agreement at tt and slow_cold, where the second op-amp settles in phase 2 with a few time constants to spare, but not at fast_hot, where the model with a third of its bandwidth even reads closer to the transistors' short x2 steps (1.87 against 2.61 mV), so the row's margin is narrow on both sides until the cause of those short steps is known.
