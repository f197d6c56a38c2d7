ALAMID datasheet
================

ALAMID is a second-order, single-bit, fully differential switched-capacitor delta-sigma modulator on IHP SG13G2, built from sg13_lv devices only.
It converts a differential input of up to ±0.8 V at 2 MHz, and a decimator that follows it keeps the band of fs/256 (7.8 kHz) at an oversampling ratio of 128.
It serves the telemetry channel of a power-management chip, where it reads rail voltages and sense-resistor drops.
After every reset a calibration state machine shorts the input, counts ones and sets a six-bit trim code that cancels the offset of the first op-amp.

Both integrators use a fully differential two-stage Miller op-amp.
Its nulling resistor is a triode NMOS whose gate comes from a replica of the second-stage driver, so that Ron follows 1/gm of the driver and the right-half-plane zero stays cancelled over process, supply and temperature.

Figures in this document name their source: the real-number model (model), the schematic, the extracted layout (layout), or a whole-circuit run that mixes drawn and schematic cells (mixed).
Noise figures are estimates from .noise, since ngspice has no periodic noise analysis and its devices are silent in a transient.

Block diagram
-------------

::

                vrefp vrefn                                       vdd vss
                  │     │                                          │
             ┌────┴─────┴───┐ vcmo, vcmi                      ┌────┴────┐ ib1, ib2, ibt
             │    refgen    ├────────────┬────────────────┐   │  bias   ├─────────────┐
             └──────────────┘            │                │   └─────────┘             │
                                         ▼                ▼                           ▼
   inp ──►┌─────────────────────┐ x1 ┌──────────────────────┐ x2 ┌────────────┐
   inn ──►│ integrator1         ├───►│ integrator2          ├───►│ comparator ├──┬──► bit
          │ Cs1 1.2p, Ci1 7.2p  │    │ Cs2 0.9p, Cd2 0.3p,  │    │ StrongARM  │  │
          │ ota1 (ota, cmfb,    │    │ Ci2 1.2p             │    │ + SR latch │  │
          │ trim_dac)           │    │ ota2 (ota, cmfb)     │    └─────▲──────┘  │
          └──────────▲──────────┘    └──────────▲───────────┘          │ p1      │
                     │ phases, reference select, reset                 │         │
   clk, rst, cal ──► └──────────────────────────┴───── clockgen ───────┴─────────┘
   trim[5:0] ──► trim_dac                  calibration (rtl) ◄── bit, drives cal and trim[5:0]

Every capacitor is a cap_cmim built from 0.3 pF units.
Both integrators are delaying and parasitic-insensitive with bottom-plate sampling.

.. list-table:: Loop coefficients
   :header-rows: 1

   * - coefficient
     - value
     - capacitors, per side
   * - a1 = b1, input and feedback of integrator 1
     - 1/6
     - Cs1 = 1.2 pF (4 units), Ci1 = 7.2 pF (24 units), 0.6 pF load on each output
   * - a2, x1 into integrator 2
     - 3/4
     - Cs2 = 0.9 pF (3 units), Ci2 = 1.2 pF (4 units)
   * - b2, feedback into integrator 2
     - 1/4
     - Cd2 = 0.3 pF (1 unit)

With an ideal loop, x1 stays within ±0.36 V and x2 within ±0.40 V differential for a -6 dBFS sine, which is ±0.18 V and ±0.20 V on each output around VCMO.

Pins
----

.. list-table:: Modulator
   :header-rows: 1

   * - pin
     - direction
     - level
     - function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
     - analog supply and ground
   * - inp, inn
     - input
     - common mode 0.6 V
     - differential input, ±0.8 V full scale
   * - vrefp, vrefn
     - input
     - 1.0 V, 0.2 V
     - references; their decoupling is part of the IP
   * - clk
     - input
     - CMOS, 2 MHz, 50 % duty cycle
     - sampling clock; its rising edge strobes the comparator and starts phase 1
   * - rst
     - input
     - CMOS, high active
     - reset of both integrators
   * - cal
     - input
     - CMOS, high active
     - Cs1 samples VCMO on both sides
   * - trim[5:0]
     - input
     - CMOS, offset binary
     - trim code of the first op-amp, 32 near zero offset
   * - bit
     - output
     - CMOS
     - modulator output, 1 for a positive input

.. list-table:: Calibration logic
   :header-rows: 1

   * - pin
     - direction
     - function
   * - clk
     - input
     - the modulator clock
   * - rst_n
     - input
     - reset, low active
   * - bitstream
     - input
     - the modulator's bit
   * - trim[5:0]
     - output
     - trim code to the modulator
   * - cal
     - output
     - drives the modulator's cal
   * - done
     - output
     - high once the code is set, until the next reset

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - parameter
     - min
     - typ
     - max
     - unit
   * - supply vdd
     - 1.08
     - 1.2
     - 1.32
     - V
   * - junction temperature
     - -40
     - 27
     - 125
     - C
   * - vrefp
     -
     - 1.0
     -
     - V
   * - vrefn
     -
     - 0.2
     -
     - V
   * - input common mode
     -
     - 0.6
     -
     - V
   * - clock frequency
     -
     - 2
     -
     - MHz

The benches drive the IP as a system would: 1 kΩ on each signal input, 10 Ω and 1 nH on each reference, and 50 Ω with 1 ns edges on the clock and logic pins.
Corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, passives wcs) and fast_hot (ff, 1.32 V, 125 C, passives bcs).

Operation
---------

The clock generator makes two non-overlapping phases from clk, with delayed copies for the bottom plates.

.. list-table::
   :header-rows: 1

   * - phase
     - integrator 1
     - integrator 2
     - comparator
   * - φ1 (clk high)
     - Cs1 samples the input, or VCMO while cal is asserted; top plate at VCMI; output held
     - Cs2 samples x1, Cd2 bottom plate at VCMO, top plates at VCMI; output held
     - strobes x2 on the rising edge, the latch holds the bit
   * - φ2 (clk low)
     - Cs1 bottom plate to vrefp or vrefn by the bit, top plate to the summing node
     - Cs2 bottom plate to VCMO, Cd2 to vrefp or vrefn by the bit, top plates to the summing node
     - reset

While rst is high the summing nodes of each op-amp are tied to VCMI and the outputs of each op-amp are shorted to each other.
The common-mode loops keep working through reset, so each Ci holds no differential charge and release moves nothing.

Calibration
-----------

The calibration logic (rtl/calibration.sv) runs once after every reset.
Reset takes hold at once and is released through two flip-flops on the clock.
The logic then asserts cal, waits 64 clocks, and sets the trim code one bit at a time from the MSB.
For each bit it sets the bit, waits 16 clocks for the loop to settle, counts ones over 8192 clocks, and keeps the bit when the count is at most 4098.
One count is 0.195 mV at the input, so the two counts above 4096 place the decision half an LSB of the trim DAC above zero, which centres the residual.
After the sixth bit it releases cal and raises done.

.. list-table:: Calibration timing at 2 MHz
   :header-rows: 1

   * - step
     - clocks
     - time
   * - reset release and wait
     - 2 + 64
     - 33 us
   * - each bit (settle and count)
     - 16 + 8192
     - 4.10 ms
   * - whole search, rst_n high to done
     - 49,314
     - 24.66 ms

Characteristics
---------------

Every row of the specification and of the project, at each corner that signoff runs.
Status is signoff's own verdict. Rows still missed stand in the project's list of open items with their reasons.

.. results begin
.. results end

Noise budget
------------

Noise in the band, input-referred and differential, against a -6 dBFS sine of 0.08 V².
Quantization comes from the model without noise.
kT/C is 4kT/(Cs1·OSR). The op-amp lines are estimates from .noise of the first op-amp with its integrator load in phase 2: the white density sampled in both phases through (π/2) times the loop's unity-gain frequency, and the flicker term from 30 Hz to fs/256.
The noisy model adds the same terms as seeded samples, together with those of the second integrator.

.. noise begin
.. noise end

Plots
-----

The plots are made by doc/plots.tcl from the same run.

.. figure:: spectrum.png

   Model output spectrum for a -6 dBFS sine at the corner of lowest SNDR.

.. figure:: sndr_level.png

   Model SNDR against input level at the same corner.

.. figure:: loop_gain.png

   Differential loop gain and phase of the first op-amp with the integrator load in phase 2, extracted, at the three corners.

.. figure:: trim_offset.png

   Input offset of the first op-amp against trim code, both loops closed at DC, extracted, at the three corners.

.. figure:: rz_tracking.png

   Ron times gm of the second-stage driver, and the phase margin, of the first op-amp with the tracking triode Rz and with a fixed rppd of its Ron at tt (3.21 kΩ), on the schematic, at the corners and crossings of the specification's ranges.
   The triode device holds Ron gm between 2.11 and 2.26, the fixed rppd spreads from 1.84 to 2.39.
   The phase margin stays above 72 degrees with either at these corners (crossings run recorded in the Crossings document).

First op-amp
------------

.. figure:: ota_schematic.png

   The op-amp cell as xschem draws it (cells/ota.sch).

.. figure:: ota1_layout.png

   Layout of ota1: the op-amp, its CMFB and the two trim DACs.
