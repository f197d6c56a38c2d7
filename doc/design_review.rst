Design review
=============

The plan was read by reviewers who had no part in it, each working concrete cases through it at the worst corner.
Every fault they could show is listed below with the fix that the design now carries and the run that covers it.
A second reading of the plan added the last three cases.
The figures named in the last column are printed by the benches of the schematic configuration (``signoff run signoff/alamid.toml``).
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
     - Reset ties the summing nodes to VCMI and shorts the two outputs together, and the CMFB sense capacitors are precharged.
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
       The calibration rows and the logic bench are not built yet and stand in signoff/pending.
   * - 4
     - At fast_hot the MIM is 10% low, so kT/C of a 1 pF sampling capacitor and the quantization noise leave less than 1 dB for everything else.
     - medium
     - Cs1 is 1.2 pF and Ci1 is 4.8 pF, the band is fs/256, and distortion has its own line in the noise budget.
     - The model bench is not built yet and stands in signoff/pending.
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
     - The CMFB sense capacitors are precharged in reset, and the startup bench ramps the supply with reset held and releases it 2 us after the ramp.
     - startup bench (settle_us) at every corner.
   * - 8
     - The schematic configuration alone runs no DRC, LVS or extraction, so the extracted rows and a layout fault have nothing to run on.
     - medium
     - ota1 gets its layout key and a configuration of kind analog once it is drawn.
     - The layout of ota1 is not drawn yet and stands in signoff/pending.
   * - 9
     - The sign of the trim is not fixed by the rows: a reversed DAC reads the same range, and a calibration that adds the measured table in the model would hide it, while the real loop walks away from zero.
     - high
     - A higher code gives more ones: the DAC steers the weighted currents into the first-stage node that raises the positive output.
     - The trim bench reads the offset as the modulator sees it (inverting input above the non-inverting one), so a reversed DAC makes both range rows negative and fails them.
       The trim_direction bench runs the whole modulator with cal asserted and +0.2 V applied at codes 0 and 63, and the project's own rows hold both counts within 118 to 138 ones and the code-63 count above the code-0 count.
       At fast_hot it counts 119 and 129 ones; the tt and slow_cold runs stop in ngspice and stand in signoff/pending.
   * - 10
     - A DC offset bench leaves the switched-capacitor CMFB open, so both outputs can rail and the summing nodes read a false zero for every code and seed.
     - high
     - The trim bench settles the op-amp in a clocked transient with its CMFB running, then closes both loops at DC with the ties of the loop benches, and fails when the output common mode at any code is more than 50 mV from VCMO.
     - trim bench (printed out_cm_mv). The calibration bench is not built yet and stands in signoff/pending.
   * - 11
     - A start-up bench that ramps the supply kicks the bias out of its zero-current state through the PMOS gate capacitance, so it passes with a dead start-up device.
     - medium
     - The startup bench also runs a bias with the supply already steady and initialised in its zero-current state, and fails unless it settles within 2 us.
       The limit matters, because the bias grows out of that state from leakage alone, in 7.5 us at tt with the start-up device removed (one startup bench run at tt on a copy of the bias without it), against 0.11 us with it.
     - startup bench (steady_settle_us at every corner, printed, and the bench fails without a start).
