Design review
=============

The plan was read by reviewers who had no part in it, each working concrete cases through it at the worst corner.
Every fault they could show is listed below with the fix that the design now carries and the run that covers it.
A second reading of the plan added the last three cases.
The last column names the row or run that covers each case. The figures quoted there come from schematic runs made before the cells were drawn, and the README gives those of the last CI run, which simulates the drawn cells from their extraction.
Printed figures that no locked row holds are marked as printed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Reset that shorts each integrating capacitor ties the op-amp input to its own output at 0.6 V.
       At slow_cold the PMOS pair then starves its tail, the op-amps latch near the supply, and the summing nodes take 8 to 19 clocks to return to 0.3 V after reset.
     - high
     - Reset ties the summing nodes to VCMI and shorts the two outputs together, while the common-mode loop keeps working (case 13).
     - startup bench releases reset at every corner (settle_us).
       The modulator bench starts from reset at every corner (density).
   * - 2
     - The first-stage NMOS loads see the driver's Vgs as their Vds.
       At fast_hot that is 0.04 to 0.15 V, which takes the loads out of saturation and the DC gain with them.
     - high
     - The drivers are sized for at least 0.22 V of gate voltage at fast_hot, so the loads keep Vds - Vdsat of at least 0.1 V.
     - ota1_loop and ota2_loop print headroom_mv at every corner beside dc_gain_db, and the project's rows load_headroom and load_headroom_2 hold it at 100 mV.
   * - 3
     - A unit current mirrored from the bias grows 1.4 times from slow_cold to fast_hot against gm1, and a search that keeps a bit at 4096 ones or fewer leaves the residual in (-LSB, 0].
     - medium
     - The unit current is a fixed voltage over an rppd resistor, the LSB is 0.5 to 0.6 mV at every corner, and the search keeps a bit at 4098 ones or fewer.
     - trim bench prints lsb_mv at every corner, held by the project's row trim_lsb (open at slow_cold, 0.670 mV).
       The calibration bench runs the search on the model with offsets measured at all 64 codes on transistors, at every corner and for 20 seeds at each (offset_after_calibration and its mismatch row), and the cal_logic bench checks counts of exactly 4098 and 4099.
   * - 4
     - At fast_hot the MIM is 10% low, so kT/C of a 1 pF sampling capacitor and the quantization noise leave less than 1 dB for everything else.
     - medium
     - Cs1 is 1.2 pF and Ci1 is 4.8 pF, the band is fs/256, and distortion has its own line in the noise budget.
     - The modulator bench prints each line of the noise budget beside sndr_db at every corner.
       The sndr row misses at fast_hot (79.36 dB), open with the op-amp noise of case 22.
   * - 5
     - Cd2 reset to VCMO on both plates brings common-mode charge into the second summing node every clock and leaves the second op-amp's tail 0.15 V at slow_cold.
     - medium
     - Every top plate, Cd2's included, is precharged to VCMI.
     - The modulator bench prints sum2_cm_mv at every corner (printed).
   * - 6
     - The summing nodes and the CMFB control node connect only to capacitors and gates, so an operating point alone puts them where gate leakage balances.
     - medium
     - The loop benches settle in a clocked transient and hold phase 2 for .op and .ac.
       The plan tied each such node to its settled voltage through 1 TOhm, but the input pair leaks up to hundreds of pA at fast_hot, which moves a 1 TOhm tie by tenths of a volt.
       Each node is therefore tied through 10 MOhm to the level that the switches give it (VCMI and the differential feedback for the summing nodes, the CMFB relation for the control node), more than three decades below the unity-gain frequencies.
     - ota1_loop and ota2_loop print vsum_mv and vctl_mv from the clocked transient, and op_shift_mv, the largest distance of the operating point from them (printed).
   * - 7
     - The start-up budget held only the bias, while the CMFB sense capacitors that start at 0 V need 14 to 32 us to close the common-mode error.
     - medium
     - The CMFB keeps refreshing its sense capacitors through reset, so they settle while the supply ramps, and the startup bench ramps the supply with reset held and releases it 2 us after the ramp.
     - startup bench (settle_us) at every corner.
   * - 8
     - The schematic configuration alone runs no DRC, LVS or extraction, so the extracted rows and a layout fault have nothing to run on.
     - medium
     - ota1 gets its layout key and a configuration of kind analog once it is drawn.
     - signoff/ota1.toml runs DRC, LVS and extraction of ota, cmfb, trim_dac, bias and ota1, and signoff/alamid.toml simulates their extracted netlists.
   * - 9
     - The sign of the trim is not fixed by the rows: a reversed DAC reads the same range, and a calibration that adds the measured table in the model would hide it, while the real loop walks away from zero.
     - high
     - A higher code gives more ones: the DAC steers the weighted currents into the first-stage node that raises the positive output.
     - The trim bench reads the offset as the modulator sees it (inverting input above the non-inverting one) on ota1 as it is wired, trim DAC included, so a reversed DAC makes both range rows negative and fails them.
       The planted fault trim_outputs_swapped reverses the DAC in ota1's netlist and layout alike and is aimed at trim_range_high, which reads -17.7, -19.8 and -16.5 mV under it at tt, slow_cold and fast_hot on the extracted layout.
       The calibration bench fails it as well (-17.96 mV after calibration at tt), and the fault trim_steering_swapped, inside the DAC, is aimed at offset_after_calibration.
   * - 10
     - A DC offset bench leaves the switched-capacitor CMFB open, so both outputs can rail and the summing nodes read a false zero for every code and seed.
     - high
     - The trim and calibration benches close both loops of ota1 at DC.
       Bench resistors of 10 MOhm hold the summing nodes near VCMI, and a third holds the CMFB control node, reached inside ota1 by its flattened name xota1.cmctl, where the clocked CMFB settles it.
       Each bench fails when the output common mode at any code is more than 50 mV from VCMO.
     - trim bench (printed out_cm_mv). The calibration bench fails a sample whose output common mode is more than 50 mV from VCMO at any code (printed cm_error_mv).
       The trim_settled bench of the crossings configuration takes the same operating point, then releases the control-node tie and runs 80 clocks with the CMFB alone.
       On the extracted layout the control node then moves by at most 0.04 mV and the offset by at most 0.2 uV at tt, slow_cold and fast_hot.
       The output common mode stays within 0.05 mV at tt and slow_cold and rises by 7.4 mV at fast_hot (7.7 mV at fast_wcs), because at DC the node's leakage (0.85 nA at fast_hot) drops 8.5 mV across the 10 MOhm tie.
   * - 11
     - A start-up bench that ramps the supply kicks the bias out of its zero-current state through the PMOS gate capacitance, so it passes with a dead start-up device.
     - medium
     - The startup bench also runs a bias with the supply already steady and initialised in its zero-current state, and fails unless it settles within 2 us.
       The limit matters, because the bias grows out of that state from leakage alone, in 7.5 us at tt with the start-up device removed (one startup bench run at tt on a copy of the bias without it), against 0.11 us with it.
     - startup bench (steady_settle_us at every corner, printed, and the bench fails without a start).

Review of the first cut
-----------------------

The first cut was read as netlists and run at tt and at the other corners named below.
The fixes and figures in this table come from schematic runs of the named benches after the repairs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - Whole-modulator runs stopped with "timestep too small", because a loose truncation tolerance let the step grow past the StrongARM's regeneration on a small input (slow_cold, x2 of -0.34 mV at 19.25 us), and one tt decision of 257 disagreed with x2.
     - high
     - Every whole-modulator bench shares one step control that places breakpoints every 0.25 ns around the strobe after each rising clock edge, with the default truncation tolerance elsewhere.
       The records read the strobe's delay at their corner in a short run through reset and hold the breakpoints from 0.5 ns before the crossing of phase 1 to 1.75 ns after it; the startup bench holds them from 4 to 24 ns, since its supply ramp delays the strobe.
     - ones_density at every corner, on runs that finish.
       The project's row decision_errors counts decisions against the sign of x2 above 1 mV at every corner.
   * - 13
     - In reset the common-mode loop was open, so the outputs left VCMO by up to 0.67 V and the summing nodes needed up to 22 clocks after release to return within 10 mV of VCMI.
     - high
     - The CMFB keeps refreshing through reset, without precharge switches.
     - Project rows reset_cm_ota1 and reset_cm_ota2 (within 50 mV of VCMO late in reset) and release_sum1 and release_sum2 (at most 2 clocks), in the modulator and startup benches at every corner.
   * - 14
     - At cmctl = cmref the tail and the loads disagreed, so the CMFB left the second op-amp's outputs 11 mV above VCMO.
     - medium
     - The control device copies its reference at equal Vds, and the tail covers the loads at the driver's gate voltage.
       A 63-unit copy inside the trim DAC feeds a diode in the op-amp, which sinks the trim current that the tail does not follow.
     - Project rows opamp_cm_error and opamp_cm_error_2 (within 5 mV of VCMO), ota1_loop and ota2_loop at every corner.
   * - 15
     - The second op-amp's drivers kept only 16 to 28 mV of Vds - Vdsat at tt.
     - medium
     - A narrow cascode bias diode fed by half the bias current.
     - Project rows driver_headroom and driver_headroom_2 (at least 50 mV), read from bench-side copies of the drivers.
   * - 16
     - The Rz replica set Ron gm near 1.7 instead of 2, because its narrow device had a threshold 38 mV above the Rz device.
     - medium
     - The replica is one finger of the Rz device at the driver's current density, so the finger count sets the ratio.
     - Project rows nulling_ratio and nulling_ratio_2 (1.8 to 2.2) at every corner.
   * - 17
     - A fixed rppd of the tt value held the phase margin as well as the triode Rz at the three corners, so the tracking resistor had not shown its worth.
     - medium
     - ota1_loop runs with the triode Rz and with a fixed rppd of its tt Ron (a patch applied to a copy of the tree) at every crossing, passives against transistors included.
     - make crossings, recorded in the crossings report.
       Over the three corners and the five crossings the triode Rz keeps Ron gm within 2.11 to 2.26, while the fixed rppd spreads from 1.84 to 2.39, lowest where slow devices meet bcs passives and highest where fast devices meet wcs passives.
       The phase margin does not show it at the present Cc: the triode version stays within 83.4 to 89.4 deg and the rppd version within 86.3 to 90.4 deg, because the loop has about 30 deg to spare and the zero sits well above the unity-gain frequency either way.
       The tracking earns its place only once Cc is cut toward the margin limit, which the common-mode loop, sharing Cc, does not allow today.
   * - 18
     - At +0.2 V x1 already spanned -0.19 to +0.41 V against about 0.53 V of output range, and the -6 dBFS sine peaks higher.
     - medium
     - Swing benches at +0.4 V and -0.4 V print the density and the peaks of x1 and x2 against the range that keeps the output devices saturated.
       The loop is rescaled (a1 = 1/6 with Ci1 at twenty-four units, a2 = 3/4 with Cs2 at three units), and two 0.3 pF units load each output of the first op-amp, which holds the dip of the outputs at the start of phase 2.
     - Project rows swing_density_positive and swing_density_negative (0.75 and 0.25, plus or minus 0.02) and the four swing margins (80 mV on x1, 150 mV on x2), at slow_cold in CI.
       The crossings run showed that the range is smallest at fast_hot, where the drivers and cascodes need 406 mV against 207 mV at slow_cold, and there x1 keeps 1.6 and -24.7 mV and x2 72.5 and 29.1 mV, which stands open.
   * - 19
     - Tightening the whole record costs 1.8 to 3.3 times the CPU, and a CI that runs every whole-modulator record at every corner would pass 30 minutes on 8 cores.
     - high
     - Short steps only around each strobe, the swing benches at slow_cold, the comparator's mismatch at tt, and faults aimed at short rows.
       No whole-modulator record checks the direction of the trim, since the trim and calibration benches drive ota1 as it is wired.
     - The README gives the CPU time of each bench from the last full run.
       A resolved record still takes 12 to 16 CPU minutes against 7, which stands open.
   * - 20
     - Once a cell is drawn its devices are renumbered, so a bench that reads @n.xota.xm14... fails and voids every figure of its run.
     - high
     - The loop benches read bench-side copies of the loads, drivers and nulling device, driven from labelled nets, and the swing benches read replicas of the output stage.
     - ota1_loop and ota2_loop, which read no device of the cells.
   * - 21
     - The planted fault patches cells/ota.tcl, which no longer reaches the benches once ota is drawn and extracted.
     - high
     - The fault now aims at the clock generator, which stays schematic: the MIM of each non-overlap delay is drawn 0.8 um square instead of 8 um.
       A second planted fault in the ota1 configuration leaves out the TopVia1 cut under both Cc top plates of the drawn op-amp.
     - The fault checks of both configurations: non_overlap falls to 2.74 ns at fast_hot against 3 ns in a clockgen run of the patched tree, and LVS of ota finds zp and zn open.
   * - 22
     - The noise and distortion budget added to exactly 80 dB at fast_hot, and nothing measured the op-amp's noise.
     - high
     - The ota1_noise bench prints the white density, the flicker corner and the in-band noise at every corner against the budget's lines.
     - Project rows opamp_thermal_noise and opamp_flicker_noise, missed and open (265 and 214 uV2 at fast_hot against 60 and 30).
       Three sizing attempts are recorded among the design failures, and chopping the first op-amp is the proposed fix, which changes the architecture.
   * - 23
     - A DC input swings less than the sine it stands for, and the negative side was never driven.
     - medium
     - Swing benches at +0.4 V and -0.4 V with 80 mV (x1) and 150 mV (x2) to spare.
     - The swing rows of case 18, and the modulator bench's rows sine_x1_margin and sine_x2_margin on the peaks of the -6 dBFS sine against the ranges of its block runs.
   * - 24
     - The noise budget keeps 1 dB of the 80 dB row for the scatter of a fitted record, taken as about 0.3 dB, but an ideal loop driven at exactly 1 kHz (fs/2000) falls into patterns that depend on its start state and scatters by 1.2 dB (one sigma), and by 0.5 to 0.85 dB at 65536 samples at other frequencies.
     - medium
     - The modulator bench drives the model with 65 cycles in 2^17 samples (991.8 Hz) after 1024 clocks of start-up, where the ideal loop scatters by 0.40 dB.
     - The bit-path case of the sine-fit tests holds the ideal loop at this record within 84 to 86 dB, and the modulator bench prints sqnr_db beside sndr_db at every corner (printed).
   * - 25
     - A clean clone failed CI on a machine of the project's kind: the tt records of the modulator and model benches and both trim-direction records stopped at the 30-minute run limit, and the run used 340 CPU minutes.
       The model bench simulated again the +0.2 V record that the modulator bench runs at every corner.
     - high
     - The modulator bench runs its record once and then the block runs and the model, and the two trim-direction records are gone, since the trim and calibration benches drive ota1 as it is wired.
       The records use the KLU solver, a strobe window read at their own corner and decoupled references, and ota1 holds one trim DAC instead of two.
     - The README gives the CPU minutes of every bench, the longest run and the wall time of the last clean-clone CI run, and the record's cost beside the landed one.
       The record's 40 % target and the 10-minute run limit stand open where they are missed (modulator_cpu_budget).
   * - 26
     - The agreement in ones cannot see a wrong model, because at +0.2 V from reset the count is 160 plus or minus 1 for almost any stable loop.
     - medium
     - The modulator bench follows the transistor record with the model, clock by clock from the record's state at the strobe before, and compares x1 and x2 at each of the 256 strobes.
     - Project rows model_x1_agreement and model_x2_agreement at every corner.
       A model with 20 dB less gain fails the x1 row and a model with a third of its bandwidth the x2 row (``make model-errors``, recorded among the design failures).
   * - 27
     - The datasheet did not say that a modulator run needs fine time points through the comparator's regeneration; with ngspice's usual steps a run can decide against x2.
     - low
     - Operating conditions state the benches' step control.
     - Text only; no bench.
